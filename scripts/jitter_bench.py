"""Jitter estimate at the corner: the loop at 6.4 GHz from its own block runs, then the noise of every source."""

import os
import sys
from pathlib import Path

# OpenBLAS otherwise spins a thread on every core through each fit, which costs CPU time and gains nothing
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model_bench  # noqa: E402
import noise_sources  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402
from model.loop import bandwidth_3db, phase_margin  # noqa: E402

CROSS_CHECKS = ("oscillator_isf_ps", "isf_agreement_db", "tone_isf_ratio", "low_tone_isf_ratio",
                "pushing_mhz_per_ma", "low_tone_pushing_ratio", "filter_check_db")


def measure_loop():
    """(band, control voltage, Loop, LoopBlocks) at 6.4 GHz, measured as the model bench measures its nominal loop.

    Only the bands that reach 6.4 GHz are walked, and the pump and varactor are run at the two points of
    the model bench's grids that hold the control voltage, so the loop is the model bench's own.
    """
    vdd = spicerun.corner()["vdd"]
    bands, known = model_bench.holding_bands(oscillator.TOP_CODE_START_BAND, model_bench.NOMINAL_HZ,
                                             model_bench.NOMINAL_HZ)
    curves, profile, _, _ = model_bench.tuning_curves(bands, known, checked=False)
    _, _, vtune = model_bench.nominal_setting(curves)
    pump_v, up_a, down_a = model_bench.pump_currents(vdd, model_bench.neighbours(model_bench.PUMP_POINTS_V, vtune))
    _, delay = model_bench.detector(vdd)
    varactor_v = model_bench.neighbours(model_bench.VARACTOR_POINTS_V, vtune)
    blocks = model_bench.LoopBlocks(curves=curves, pump_v=pump_v, up_a=up_a, down_a=down_a, detector_delay_s=delay,
                                    filter=tuple(model_bench.filter_values()), varactor_v=varactor_v,
                                    varactor_f=model_bench.varactor_table(profile, vdd, varactor_v))
    band, vtune, loop = model_bench.nominal_loop(blocks)
    return band, vtune, loop, blocks


def main():
    band, vtune, loop, blocks = measure_loop()
    found = noise_sources.budget(loop, (band, vtune))
    noise_sources.save(found, spicerun.folder() / "noise_budget.npz")

    # the loop
    r1, c1, c2, r3, c3 = blocks.filter
    up, down = model_bench.pump_at(blocks, vtune)
    spicerun.figure("nominal_band", band)
    spicerun.figure("nominal_vtune_v", vtune)
    spicerun.figure("nominal_kvco_mhz_per_v", loop.kvco / 1e6)
    spicerun.figure("nominal_icp_up_ua", up * 1e6)
    spicerun.figure("nominal_icp_down_ua", down * 1e6)
    spicerun.figure("nominal_varactor_pf", model_bench.varactor(blocks, vtune) * 1e12)
    spicerun.figure("detector_delay_ps", blocks.detector_delay_s * 1e12)
    spicerun.figure("r1_kohm", r1 / 1e3)
    spicerun.figure("c1_pf", c1 * 1e12)
    spicerun.figure("c2_pf", c2 * 1e12)
    spicerun.figure("r3_kohm", r3 / 1e3)
    spicerun.figure("c3_pf", c3 * 1e12)
    spicerun.figure("nominal_bandwidth_mhz", bandwidth_3db(loop) / 1e6)
    spicerun.figure("nominal_phase_margin_deg", phase_margin(loop))

    # jitter by source
    spicerun.figure("jitter_ps", found.total * 1e12)
    for name, value in found.jitters.items():
        spicerun.figure(f"jitter_{name}_ps", value * 1e12)
    spicerun.figure("free_running_1mhz_dbc", found.details["free_running_1mhz_dbc"])

    # cross-checks of the oscillator's conversion
    spicerun.figure("noise_steps_per_cycle", noise_sources.STEPS_PER_CYCLE)
    spicerun.figure("pushing_tail_code", found.oscillator["tail_code"])
    for name in CROSS_CHECKS:
        spicerun.figure(name, found.details[name])
    for name, value in found.oscillator["gains"].items():
        spicerun.figure(f"tone_{name}_gain", value)
    spicerun.figure("isf_c0_half", found.oscillator["isf_c0_half"])
    spicerun.figure("isf_c1", found.oscillator["isf_c1"])


if __name__ == "__main__":
    spicerun.bench_main(main, "jitter")
