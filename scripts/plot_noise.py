"""Makes doc/plots/phase_noise_slow.png, the output phase noise by source, from the jitter bench's run folder at the slow corner.

    python3 scripts/plot_noise.py build/signoff/pll.sim.jitter/spec/jitter/slow/noise_budget.npz doc/plots/phase_noise_slow.png
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402

SOURCES = ["oscillator", "pump", "detector", "r1", "r3", "dividers"]


def read_budget(path):
    """(offsets, {source: output phase density}, free-running oscillator density) from noise_budget.npz."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    with np.load(path) as data:
        missing = [name for name in ["offsets", "free_running", *(f"density_{source}" for source in SOURCES)]
                   if name not in data]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        f = data["offsets"]
        densities = {source: data[f"density_{source}"] for source in SOURCES}
        free_running = data["free_running"]
    for name, values in [("offsets", f), ("free_running", free_running), *densities.items()]:
        if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"{path}: {name} is not a positive density over the offsets")
    return f, densities, free_running


def plot(f, densities, free_running, output, title):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for source, density in densities.items():
        axes.semilogx(f, noise.ssb_dbc(density), label=source.replace("_", " "))
    axes.semilogx(f, noise.ssb_dbc(sum(densities.values())), "k", linewidth=2, label="total")
    axes.semilogx(f, noise.ssb_dbc(free_running), "k:", label="free-running oscillator")
    axes.set_xlabel("offset from 6.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("budget", help="noise_budget.npz from a jitter bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Output phase noise by source, slow corner (estimate)")
    options = parser.parse_args(argv)
    plot(*read_budget(options.budget), options.output, options.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
