"""Settling of the pump's source servo after the supply ramps up from 0 V, with the pump as reset leaves it."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

RAMP_S = 1e-6
SUPPLY_OHM = 1.0
SUPPLY_LOW_V = 1.14
BAND_V = 0.05
INSIDE_S = 10e-6
MAX_STEP_S = 100e-9
# long enough for a settling time of 90 us, over the datasheet's rst_n hold, to be read rather than fail
STOP_S = 100e-6

# 0.32 pF, the varactor on vtune as the pfdcp bench reads it at 0.6 V at tt
VARACTOR_SIDE = "14.5u"

PROBES = ["v(supply)", "v(xcp.vrep)", "v(vctrl)"]

# diode stand-ins for the bias outputs whose blocks are not in this deck
BIAS_LOADS = {"ib_vco": "w=4u l=1u", "ib_div": "w=2u l=1u", "ib_post": "w=2u l=1u", "ib_out": "w=2u l=1u",
              "ib_peak": "w=1u l=1u"}


def settle_time(t, supply, replica, control, level=SUPPLY_LOW_V, band=BAND_V, inside=INSIDE_S):
    """Time from the supply first reaching level to the replica node's last entry within band of the control
    node, or 0 when it is already within band then.

    The replica node must stay within band from that entry to the end of the record, for at least inside.
    """
    t = np.asarray(t, dtype=float)
    values = [np.asarray(v, dtype=float) for v in (supply, replica, control)]
    if t.ndim != 1 or t.size < 2 or any(v.shape != t.shape for v in values):
        raise ValueError("time, supply, replica and control must be equal one-dimensional records of 2 or more points")
    if not all(np.all(np.isfinite(v)) for v in (t, *values)) or np.any(np.diff(t) <= 0):
        raise ValueError("the record holds values that are not finite, or time that does not increase")
    if not (band > 0 and inside > 0 and np.isfinite(level)):
        raise ValueError(f"band {band} and inside {inside} must be positive and level {level} finite")
    supply, replica, control = values

    # supply reaching its low end
    reached = np.flatnonzero(supply >= level)
    if reached.size == 0:
        raise ValueError(f"the supply never reaches {level} V")
    first = reached[0]
    if first == 0:
        start = t[0]
    else:
        before = first - 1
        start = t[before] + (level - supply[before]) * (t[first] - t[before]) / (supply[first] - supply[before])

    # last entry into the band
    error = np.abs(replica - control)
    outside = np.flatnonzero(error > band)
    if outside.size and outside[-1] == t.size - 1:
        raise ValueError(f"the replica node is still {error[-1] * 1e3:.0f} mV from the control node when the run ends")
    if outside.size:
        last = outside[-1]
        entry = t[last] + (error[last] - band) * (t[last + 1] - t[last]) / (error[last] - error[last + 1])
    else:
        entry = t[0]
    if t[-1] - entry < inside:
        raise ValueError(f"the replica node is within {band * 1e3:.0f} mV for only {(t[-1] - entry) * 1e6:.2f} us "
                         f"before the run ends, under {inside * 1e6:.0f} us")
    return max(entry - start, 0.0)


def deck(vdd):
    lines = [
        "* supply ramp from 0 V through its source impedance",
        f"vsupply supply 0 pwl(0 0 {RAMP_S:.3e} {vdd})",
        f"rsupply supply vdd {SUPPLY_OHM}",
        "",
        "* bias",
        "xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias",
        *[f"xm{net} {net} {net} 0 0 sg13_lv_nmos {size}" for net, size in BIAS_LOADS.items()],
        "",
        "* reference and feedback",
        "* Both are held low through their source impedance. With cp_en low the detector's flops stay in",
        "* reset, so their edges would not reach the pump and would only cost time steps.",
        "vref ref_source 0 0",
        "xrref ref_source ref_in 0 rppd w=2u l=0.8u b=0",
        "vfb fb_source 0 0",
        "xrfb fb_source fb 0 rppd w=2u l=0.8u b=0",
        "cwfb fb 0 10f",
        "",
        "* detector off and pump on hold, as reset leaves them",
        "vcpen cp_en 0 0",
        "xpfd ref_in fb cp_en up upb dn dnb ref_buf vdd 0 pfd",
        "xcbuf ref_buf 0 cap_cmim w=2.6u l=2.6u",
        "xcp up upb dn dnb vdd vctrl vhold ib_cp vdd 0 cp",
        "",
        "* filter and varactor load",
        "xlpf vctrl vtune 0 lpf",
        "cwvt vtune 0 5f",
        f"xcvar vtune 0 cap_cmim w={VARACTOR_SIDE} l={VARACTOR_SIDE}",
        "",
        "* Trap, and gear at the default trtol, stop on too small a step at -40 C where the source turns back",
        "* on, so gear runs with a tighter truncation limit.",
        ".options method=gear trtol=1",
        f".save {' '.join(PROBES)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP_S:.3e} {STOP_S:.3e} 0 {MAX_STEP_S:.3e} uic",
        f"wrdata powerup.txt {' '.join(PROBES)}",
        ".endc",
    ]
    return "\n".join(lines)


def main():
    vdd = spicerun.corner()["vdd"]
    where = spicerun.folder()
    (where / "powerup.txt").unlink(missing_ok=True)
    spicerun.run("powerup", deck(vdd), title="pump power-up")
    table = spicerun.read_table(where / "powerup.txt", PROBES)

    # the supply is read ahead of its source impedance, because at slow it ends at exactly 1.14 V
    settle = settle_time(table["time"], table["v(supply)"], table["v(xcp.vrep)"], table["v(vctrl)"])
    spicerun.figure("servo_settle_us", settle * 1e6)
    spicerun.figure("replica_offset_mv", (table["v(xcp.vrep)"][-1] - table["v(vctrl)"][-1]) * 1e3)


if __name__ == "__main__":
    spicerun.bench_main(main, "powerup")
