"""Closed loop of the transistor blocks, and the loop with fitted oscillator and dividers against the model."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import model_bench  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402
from model.loop import Loop, free_response, quiet_start, step_response  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 200e6
DIVIDE = 32
STEPS_PER_CYCLE = 50
PUMP_SPAN_V = 0.05
PHASE_ERROR_S = 50e-12
FREE_S = 12e-9
ENABLE_DELAY_S = 1e-9
ENABLE_RAMP_S = 50e-12
LOCK_S = 0.24e-6
NEVER_S = 1.0
REFERENCE_RAMP_S = 50e-12
JUDGED_CYCLES = 20
PHASE_LIMIT_S = 50e-12
FREQUENCY_LIMIT = 200e-6
PRESET_TRIES = 3
PRESET_TOLERANCE = 3e-4
# the ten cycles start in lock, well inside the lock criterion's 200 ppm, and may need one more try for it
CYCLES_PRESET_TRIES = 4
CYCLES_PRESET_TOLERANCE = 1e-4
C1_NODE = "xpll.xlpf.nzero"
# the preset reads the free run's frequency over the second half of it, and the reference's first edge
# comes 14 to 19 ns after the start, 16.5 ns on average, all the while with the pump idle
PRESET_READ_S = (FREE_S / 2, FREE_S)
START_IDLE_S = FREE_S + 2 * ENABLE_DELAY_S + 0.5 / REFERENCE_HZ
# the continuous model with its Pade delay misses the detector's first few samples
COMPARED_FROM_CYCLE = 4
START_TANK_PERIODS = 8
WHOLE_DECK_CORNERS = ("tt",)
CHECKED_CYCLES = 10
# direct Newton fails on the whole deck and the divider deck, and gmin stepping then takes about 4000
# iterations or fails too, so the operating point goes straight to source stepping
SOURCE_STEPPING = ".options noopiter gminsteps=0"

# the target fell in bands 0 to 2 at every corner, and the start sets only the order of the band runs
SEARCH_START_BAND = 1

# fitting
FIT_OFFSETS_V = (-0.08, -0.03, 0.03, 0.08)
DIVIDER_RUN_S = 14e-9
DIVIDER_SETTLE_S = 2e-9
FILTER_FREQUENCIES_HZ = np.logspace(4, 9, 41)
# about 0.3 pF, the varactor's load on vtune that the filter was sized with
VARACTOR_LOAD = "xcvar vtune 0 cap_cmim w=14.1u l=14.1u"
VTUNE_WIRE = "cwvt vtune 0 5f"

# fitted loop run
FITTED_START_S = 10e-9
FITTED_MAX_STEP_S = 20e-12
SETTLE_S = 0.45e-6
STEP_S = 250e-12
# the response is compared over this many times the model's peak time, so that it covers the overshoot's fall
RESPONSE_PEAKS = 3
PEAK_SEARCH_S = 4e-6
PEAK_GRID_S = 0.5e-9
MODEL_PADE_ORDER = 2

PROBES = ["v(ref_in)", "v(xpll.fb)", "v(xpll.tankp)", "v(xpll.tankn)", "v(xpll.vctrl)", "v(xpll.vtune)",
          "v(xpll.xlpf.nzero)", "i(vsupply)"]
FITTED_PROBES = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(vtune)", "v(xlpf.nzero)", "v(xcp.pgate)"]
DIVIDER_NODES = ["clk_div2", "xtspc.q1", "xtspc.q2", "xtspc.q3", "fb"]
DIVIDER_PROBES = ["v(tankp)", "v(tankn)", *[f"v({node})" for node in DIVIDER_NODES]]


def stdcells():
    if not os.environ.get("PDK_ROOT"):
        raise spicerun.SimulationError("$PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def code_lines(band, tail):
    lines = []
    for bit in range(15):
        lines.append(f"vband{bit} band{bit} 0 {{{'vdd' if bit < band else 0}}}")
    for bit in range(5):
        lines.append(f"vtail{bit} tail{bit} 0 {{{'vdd' if tail >> bit & 1 else 0}}}")
    return lines


def deck(band, tail, vtune, c1_offset=0.0):
    """The whole transistor deck: pll_analog with its reference, codes, control lines and output loads.

    The reference and the pump enable stay low until the free run stops at FREE_S. Each has its first
    breakpoint there, so that ngspice still lands on the edges that they are given at that point.
    """
    step = 1 / (DIVIDE * REFERENCE_HZ * STEPS_PER_CYCLE)
    bands = " ".join(f"band{bit}" for bit in range(15))
    tails = " ".join(f"tail{bit}" for bit in range(5))
    return "\n".join([
        f'.include "{ROOT / "spice" / "pll_analog.spice"}"',
        f'.include "{stdcells()}"',
        "vsupply vdd 0 {vdd}",
        "",
        "* reference through its source impedance",
        f"vref ref_source 0 pulse({pulse_text(reference_pulse(0.0, FREE_S))})",
        "xrref ref_source ref_in 0 rppd w=2u l=0.8u b=0",
        "",
        "* codes and control lines from the logic",
        *code_lines(band, tail),
        "vhold hold 0 0",
        f"vcpen cp_en 0 pulse({pulse_text(enable_pulse(0.0, FREE_S))})",
        "vsel0 div_sel0 0 0",
        "vsel1 div_sel1 0 0",
        "vreq div_req 0 0",
        "vrst rst_n 0 {vdd}",
        "",
        f"xpll ref_in {bands} {tails} hold cp_en div_sel0 div_sel1 div_req rst_n clk_out_p clk_out_n fb_half",
        "+ clk_logic amp_ok vdd 0 pll_analog",
        "",
        "* loads",
        "xcoutp clk_out_p 0 cap_cmim w=10u l=10u",
        "xcoutn clk_out_n 0 cap_cmim w=10u l=10u",
        "xlhalf fb_half_load fb_half vdd 0 sg13g2_inv_1",
        "xllogic clk_logic_load clk_logic vdd 0 sg13g2_inv_1",
        "xlamp amp_ok_load amp_ok vdd 0 sg13g2_inv_1",
        "",
        preset_lines(vtune, c1_offset),
        f".save {' '.join(PROBES)}",
        ".options klu",
        SOURCE_STEPPING,
        f".tran {step:.6e} {LOCK_S:.6e} 0 {step:.6e}",
    ])


def reference_pulse(high, delay):
    period = 1 / REFERENCE_HZ
    return [0.0, high, delay, REFERENCE_RAMP_S, REFERENCE_RAMP_S, period / 2 - REFERENCE_RAMP_S, period]


def enable_pulse(high, delay):
    return [0.0, high, delay, ENABLE_RAMP_S, ENABLE_RAMP_S, NEVER_S, 2 * NEVER_S]


def pulse_text(values):
    return " ".join(f"{value:.9g}" for value in values)


def preset_lines(vtune, c1_offset=0.0):
    """Filter charged to the lock voltage with C1 offset from it, and a small tank imbalance to start the oscillator."""
    charged = f"v(xpll.vctrl)={vtune:.6f} v(xpll.vtune)={vtune:.6f} v({C1_NODE})={vtune + c1_offset:.6f}"
    return f".ic {charged}\n.ic {oscillator.KICK.format(prefix='xpll.')}"


def feedback_edges(table, vdd):
    return measure.crossings(table["time"], table["v(xpll.fb)"], vdd / 2, +1)


def tank(table):
    return table["v(xpll.tankp)"] - table["v(xpll.tankn)"]


class FreeRun(spicerun.Session):
    """The whole deck with the pump off and no reference, stopped at FREE_S: its last feedback edge, the
    feedback period over the read, vtune's mean there and the frequency's drift across it. The accepted run
    goes on from that point into the lock or the cycles run."""

    def __init__(self, name, band, tail, vtune, vdd, c1_offset=0.0):
        super().__init__(name, deck(band, tail, vtune, c1_offset), title=f"loop {name}")
        self.vdd = vdd
        try:
            self.command(f"stop when time ge {FREE_S:.6e}", "run")
            table = self.table("free.txt", PROBES)
            self.pause = float(table["time"][-1])
            self.last, self.period, self.read_vtune, self.drift = free_reading(table, vdd)
        except (spicerun.SimulationError, ValueError):
            self.close()
            raise

    def go_on(self, enable, reference_delay, stop):
        """Pump enable and reference from the given times, and the run up to stop: the table from time 0."""
        if not self.pause < enable < stop <= LOCK_S or not self.pause < reference_delay < stop:
            raise ValueError("the enable and the reference must start between the pause and the stop")
        stopping = [f"stop when time ge {stop:.6e}"] if stop < LOCK_S else []
        self.command(
            "delete all",
            f"alter @vref[pulse] = [ {pulse_text(reference_pulse(self.vdd, reference_delay))} ]",
            f"alter @vcpen[pulse] = [ {pulse_text(enable_pulse(self.vdd, enable))} ]",
            *stopping,
            "resume")
        return self.table("loop.txt", PROBES)


def free_reading(table, vdd):
    """The free run's last feedback edge, feedback period, vtune's mean and relative drift in frequency (1/s),
    all over the read from PRESET_READ_S's start to the end of the table.

    The drift is the frequency of the read's second half against its first, over the time between them.
    """
    time = table["time"]
    start, stop = PRESET_READ_S[0], float(time[-1])
    edges = feedback_edges(table, vdd)
    settled = edges[edges > start]
    if settled.size == 0:
        raise spicerun.SimulationError("the feedback divider gave no edge after the oscillator settled")
    frequency = measure.mean_frequency(time, tank(table), 0.0, start, stop)
    vtune = measure.integral(time, table["v(xpll.vtune)"], start, stop) / (stop - start)
    middle = (start + stop) / 2
    early, late = (measure.mean_frequency(time, tank(table), 0.0, *span) for span in ((start, middle), (middle, stop)))
    return float(settled[-1]), DIVIDE / frequency, vtune, (late / early - 1) / (middle - start)


def started_in_lock(name, band, tail, vtune, kvco, vdd, target, prefix="", tolerance=PRESET_TOLERANCE,
                    tries=PRESET_TRIES, c1_offset=0.0):
    """The free run that the preset accepts, with its control voltage, frequency error and drift printed."""
    vtune, run, error = preset(
        vtune, kvco, target,
        lambda voltage, attempt: FreeRun(f"{name}_{attempt}", band, tail, voltage, vdd, c1_offset),
        tolerance, tries)
    spicerun.figure(f"{prefix}preset_vtune_v", vtune)
    spicerun.figure(f"{prefix}preset_error_ppm", error * 1e6)
    spicerun.figure(f"{prefix}preset_drift_ppm_per_ns", run.drift * 1e-3)
    return run


def preset(vtune, kvco, target, run_free, tolerance=PRESET_TOLERANCE, tries=PRESET_TRIES):
    """Control voltage whose free run lies within tolerance of the target, that free run and its error.

    run_free(vtune, attempt) gives a stopped free run with its last feedback edge and feedback period. The
    lock run goes on from a free run that was actually simulated, so spent tries stop the bench instead of
    moving vtune once more. Rejected free runs are closed.
    """
    gain, previous = kvco, None
    for attempt in range(1, tries + 1):
        run = run_free(vtune, attempt)
        error = DIVIDE / run.period / target - 1
        if abs(error) < tolerance:
            return vtune, run, error
        run.close()

        # after the first try, the gain measured between the last two free runs
        if previous is not None and vtune != previous[0] and error != previous[1]:
            gain = (error - previous[1]) * target / (vtune - previous[0])
        previous = (vtune, error)
        vtune -= error * target / gain
    raise spicerun.SimulationError(f"the free run is still {error * 1e6:.0f} ppm off after {tries} preset tries, "
                                   f"against {tolerance * 1e6:.0f} ppm")


def reference_timing(last, period, pause):
    """Pump enable and the reference's delay for a free run stopped at pause.

    The pump is enabled ENABLE_DELAY_S after the pause, and the first reference edge leads by PHASE_ERROR_S
    the first feedback edge that is due ENABLE_DELAY_S or more after the enable.
    """
    if not (np.isfinite(last) and np.isfinite(period) and np.isfinite(pause)) or period <= 0 or last > pause:
        raise ValueError("the free run needs a positive period and its last edge before it stopped")
    enable = pause + ENABLE_DELAY_S
    periods = np.ceil((enable + ENABLE_DELAY_S - last) / period)
    first_reference = last + periods * period - PHASE_ERROR_S
    return enable, first_reference - REFERENCE_RAMP_S / 2


# oscillator and divider fit

def fit_oscillator(band, tail, vtune):
    """Quadratic f(v) about vtune from a few oscillator runs in the lock band: (f0, k1, k2, swing)."""
    low, high = oscillator.WINDOW_V
    voltages = np.clip(vtune + np.array(FIT_OFFSETS_V), low, high)
    results = oscillator.run_points([(band, float(v)) for v in voltages], tail=tail, tag="fit")
    frequencies = np.array([result[0] for result in results])
    swing = float(np.mean([result[1] for result in results]))
    k2, k1, f0 = np.polyfit(voltages - vtune, frequencies, 2)
    return float(f0), float(k1), float(k2), swing


def bias_lines(used):
    """The bias block, with diode stand-ins on the outputs that have no consumer in the deck."""
    lines = ["xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias"]
    for index, output in enumerate(["ib_vco", "ib_div", "ib_post", "ib_out", "ib_peak", "ib_cp"]):
        if output not in used:
            lines.append(f"xmload{index} {output} {output} 0 0 sg13_lv_nmos w=4u l=1u")
    return lines


def divider_deck(frequency, swing, vdd):
    step = 1 / (frequency * STEPS_PER_CYCLE)
    amplitude = swing / 2
    common = 0.75 * vdd
    lines = [
        f'.include "{stdcells()}"',
        "vsupply vdd 0 {vdd}",
        *bias_lines({"ib_div"}),
        "",
        "* tank drive at the lock frequency and swing",
        f"vsp sp 0 sin({common:.4f} {amplitude:.4f} {frequency:.6e} 0 0 0)",
        f"vsn sn 0 sin({common:.4f} {amplitude:.4f} {frequency:.6e} 0 0 180)",
        "xrsp sp tankp 0 rppd w=4u l=0.5u b=0",
        "xrsn sn tankn 0 rppd w=4u l=0.5u b=0",
        "cwtp tankp 0 8f",
        "cwtn tankn 0 8f",
        "",
        "xdiv tankp tankn clk_div2 ib_div vdd 0 div2_cml",
        "xtspc clk_div2 ref_buf fb fb_half clk_logic vdd 0 div_tspc",
        "",
        "* detector held in reset as the load on fb",
        "vref ref_in 0 0",
        "vcpen cp_en 0 0",
        "xpfd ref_in fb cp_en up upb dn dnb ref_buf vdd 0 pfd",
        "cwfb fb 0 10f",
        "xlhalf fb_half_load fb_half vdd 0 sg13g2_inv_1",
        "xllogic clk_logic_load clk_logic vdd 0 sg13g2_inv_1",
        "",
        # a noiseless simulator never leaves the latch's balanced state, so start off it
        ".ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.3}",
        f".save {' '.join(DIVIDER_PROBES)}",
        SOURCE_STEPPING,
        f".tran {step:.6e} {DIVIDER_RUN_S:.6e} 0 {step:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata divider.txt {' '.join(DIVIDER_PROBES)}",
        ".endc",
    ]
    return "\n".join(lines)


def stage_delay(clock_edges, output_edges):
    """Mean time from each output edge back to the latest clock edge before it."""
    clock = np.asarray(clock_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    output = output[output > clock[0]] if clock.size else output
    if clock.size == 0 or output.size == 0:
        raise ValueError("a divider stage gave no edge to measure")
    latest = clock[np.searchsorted(clock, output, side="right") - 1]
    return float(np.mean(output - latest))


def divider_delay(frequency, swing, vdd):
    """Delay from the tank's rising zero crossing to the fb edge it makes, from a short transistor run.

    Stages are chained so that a delay longer than one tank period is still counted whole.
    """
    spicerun.run("divider", divider_deck(frequency, swing, vdd), title="divider delay")
    table = spicerun.read_table(spicerun.folder() / "divider.txt", DIVIDER_PROBES)
    time = table["time"]
    late = time >= DIVIDER_SETTLE_S
    edges = [measure.crossings(time[late], (table["v(tankp)"] - table["v(tankn)"])[late], 0.0, +1)]
    edges += [measure.crossings(time[late], table[f"v({node})"][late], vdd / 2, +1) for node in DIVIDER_NODES]
    return sum(stage_delay(clock, output) for clock, output in zip(edges, edges[1:]))


# pump current and filter

def pump_current(vtune, vdd):
    """Mean of the up and down currents at the lock voltage (A), read from leading and lagging detector pulses.

    The servoed pump answers an operating point with its switches held by far more than it delivers on
    a pulse, so the reading of the model bench is used.
    """
    points = (vtune - PUMP_SPAN_V, vtune + PUMP_SPAN_V)
    voltages, up_a, down_a = model_bench.pump_currents(vdd, points)
    return float(0.5 * (np.interp(vtune, voltages, up_a) + np.interp(vtune, voltages, down_a)))


def filter_deck(vtune):
    start, stop = FILTER_FREQUENCIES_HZ[0], FILTER_FREQUENCIES_HZ[-1]
    points = (FILTER_FREQUENCIES_HZ.size - 1) // 5
    return "\n".join([
        f"vdrive vctrl 0 dc {vtune:.4f} ac 1",
        "xlpf vctrl vtune 0 lpf",
        VARACTOR_LOAD,
        VTUNE_WIRE,
        f".ac dec {points} {start:.3e} {stop:.3e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let admittance_re = -real(i(vdrive))",
        "let admittance_im = -imag(i(vdrive))",
        "let transfer_re = real(v(vtune))",
        "let transfer_im = imag(v(vtune))",
        "wrdata filter.txt admittance_re admittance_im transfer_re transfer_im",
        ".endc",
    ])


def filter_response(values, frequency):
    """Admittance at vctrl and the transfer to vtune of the filter R1 C1 C2 R3 C3."""
    r1, c1, c2, r3, c3 = values
    s = 2j * np.pi * np.asarray(frequency)
    branch3 = 1 / (r3 + 1 / (s * c3))
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + branch3
    transfer = 1 / (1 + s * r3 * c3)
    return admittance, transfer


def fit_filter(frequency, admittance, transfer, guess=(16e3, 33.5e-12, 0.84e-12, 5e3, 0.8e-12)):
    """R1, C1, C2, R3 and C3 that best match the simulated admittance and transfer."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size < 5 or admittance.shape != frequency.shape or transfer.shape != frequency.shape:
        raise ValueError("the filter fit needs matching admittance and transfer at five frequencies or more")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(transfer))):
        raise ValueError("the filter response holds values that are not finite")

    def residual(logs):
        model_admittance, model_transfer = filter_response(np.exp(logs), frequency)
        relative = np.concatenate([(model_admittance - admittance) / np.abs(admittance),
                                   (model_transfer - transfer) / np.maximum(np.abs(transfer), 1e-3)])
        return np.concatenate([relative.real, relative.imag])

    fit = least_squares(residual, np.log(guess), x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    worst = float(np.max(np.abs(residual(fit.x))))
    if not fit.success or worst > 0.05:
        raise ValueError(f"the filter fit misses the simulated response by {worst:.1%}")
    return tuple(float(value) for value in np.exp(fit.x))


def filter_values(vtune):
    spicerun.run("filter", filter_deck(vtune), title="loop filter")
    names = ["admittance_re", "admittance_im", "transfer_re", "transfer_im"]
    table = spicerun.read_table(spicerun.folder() / "filter.txt", names)
    admittance = table["admittance_re"] + 1j * table["admittance_im"]
    transfer = table["transfer_re"] + 1j * table["transfer_im"]
    return fit_filter(table["time"], admittance, transfer)


# loop with fitted oscillator and dividers

def reference_edges(first, step_index, count):
    """Rising reference edges from first, one period apart, advanced by STEP_S from step_index on."""
    edges = first + np.arange(count) / REFERENCE_HZ
    edges[step_index:] -= STEP_S
    return edges


def reference_pwl(edges, vdd_text="{vdd}"):
    half = 0.5 / REFERENCE_HZ
    ramp = REFERENCE_RAMP_S / 2
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - ramp:.6e} 0", f"{edge + ramp:.6e} {vdd_text}",
                   f"{edge + half - ramp:.6e} {vdd_text}", f"{edge + half + ramp:.6e} 0"]
    lines = ["vref ref_source 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines.append("+ )")
    return lines


def fitted_deck(fit, delay, vtune, edges, enable, stop):
    f0, k1, k2 = fit
    lines = [
        f'.include "{ROOT / "bench" / "fitted_oscillator.spice"}"',
        f'.include "{ROOT / "bench" / "fitted_dividers.spice"}"',
        f'.include "{stdcells()}"',
        "vsupply vdd 0 {vdd}",
        "",
        "* reference through its source impedance",
        *reference_pwl(edges),
        "xrref ref_source ref_in 0 rppd w=2u l=0.8u b=0",
        "",
        "* control lines",
        "vhold hold 0 0",
        f"vcpen cp_en 0 pwl(0 0 {enable:.6e} 0 {enable + ENABLE_RAMP_S:.6e} {{vdd}})",
        "",
        "* bias, detector, pump and filter on transistors",
        *bias_lines({"ib_cp"}),
        "xpfd ref_in fb cp_en up upb dn dnb ref_buf vdd 0 pfd",
        "xcp up upb dn dnb hold vctrl vhold ib_cp vdd 0 cp",
        "xlpf vctrl vtune 0 lpf",
        "xlref ref_buf_load ref_buf vdd 0 sg13g2_inv_1",
        "cwfb fb 0 10f",
        VTUNE_WIRE,
        "",
        "* oscillator and dividers fitted at this corner",
        VARACTOR_LOAD,
        f"xosc vtune phase 0 fitted_oscillator f0={f0:.9e} v0={vtune:.6f} k1={k1:.6e} k2={k2:.6e}",
        f"xdivider phase fb_source vdd 0 fitted_dividers f0={f0:.9e} n={DIVIDE} delay={delay:.6e}",
        "xrfb fb_source fb 0 rppd w=2u l=0.8u b=0",
        "",
        f".ic v(vctrl)={vtune:.4f} v(vtune)={vtune:.4f} v(xlpf.nzero)={vtune:.4f} v(phase)=0",
        f".save {' '.join(FITTED_PROBES)}",
        ".options klu",
        f".tran 1e-12 {stop:.6e} 0 {FITTED_MAX_STEP_S:.3e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata fitted.txt {' '.join(FITTED_PROBES)}",
        ".endc",
    ]
    return "\n".join(lines)


def strictly_increasing(table):
    """The table without samples whose printed time does not advance.

    At the reference's breakpoints ngspice takes steps below the 1e-14 s that wrdata prints at 1 us.
    """
    time = table["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    keep &= time >= np.maximum.accumulate(time)
    return {name: values[keep] for name, values in table.items()}


def model_loop(icp, kvco, values, detector_delay, divider_delay=0.0):
    """The model of a loop that the bench runs.

    The dividers' delay counts only where the feedback edge carries the oscillator's phase that late, as on
    the whole deck. The fitted dividers delay the time alone.
    """
    r1, c1, c2, r3, c3 = values
    return Loop(icp=icp, kvco=kvco, n=DIVIDE, f_ref=REFERENCE_HZ, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3,
                delay=model_bench.loop_delay(REFERENCE_HZ, detector_delay) + divider_delay)


def fitted_timing(f0, delay):
    """Pump enable and the first reference edge, which leads a stand-in feedback edge by PHASE_ERROR_S."""
    fb_period = DIVIDE / f0
    index = int(np.ceil((FITTED_START_S - delay) / fb_period))
    last = delay + index * fb_period
    return last + ENABLE_DELAY_S, last + fb_period - PHASE_ERROR_S


def response_window(loop):
    """The model's peak time after a phase step and the window (s) that the response is compared over,
    RESPONSE_PEAKS peak times rounded up to whole reference cycles."""
    times = np.arange(1, int(round(PEAK_SEARCH_S / PEAK_GRID_S)) + 1) * PEAK_GRID_S
    response = step_response(loop, times, step=1.0, pade_order=MODEL_PADE_ORDER)
    peak = int(np.argmax(response))
    if peak == times.size - 1 or not response[peak] > loop.n:
        raise ValueError(f"the model's step response has no overshoot within {PEAK_SEARCH_S * 1e6:g} us")
    cycles = np.ceil(RESPONSE_PEAKS * times[peak] * loop.f_ref)
    return float(times[peak]), float(cycles / loop.f_ref)


def fitted_run(fit, delay, vtune, vdd, response_s):
    """The settling run with a phase step, followed for response_s: the table and the time of the step."""
    f0 = fit[0]
    enable, first = fitted_timing(f0, delay)
    step_index = int(np.ceil((SETTLE_S - first) * REFERENCE_HZ))
    stop = first + step_index / REFERENCE_HZ + response_s
    edges = reference_edges(first, step_index, int(np.ceil((stop - first) * REFERENCE_HZ)) + 1)
    spicerun.run("fitted", fitted_deck(fit, delay, vtune, edges, enable, stop), title="loop fitted")
    table = strictly_increasing(spicerun.read_table(spicerun.folder() / "fitted.txt", FITTED_PROBES))
    return table, edges[step_index]


def lock_figures(reference, feedback, frequency_hz, start, stop):
    """(locked, mean phase error, worst phase error, frequency error) over the reference edges in [start, stop]."""
    judged = reference[(reference >= start) & (reference <= stop)]
    if len(judged) < JUDGED_CYCLES - 1:
        raise spicerun.SimulationError(f"only {len(judged)} reference edges in the judged window")
    reference_hz = (len(judged) - 1) / (judged[-1] - judged[0])
    frequency_error = frequency_hz(judged[0], judged[-1]) / (DIVIDE * reference_hz) - 1
    try:
        errors = measure.phase_errors(judged, feedback[feedback < judged[-1] + 0.5 / REFERENCE_HZ])
    except ValueError as error:
        # a slipping loop leaves edges that can't be paired, which is a result here, not a failure
        print(f"feedback edges do not pair with the reference: {error}", file=sys.stderr)
        return False, np.nan, np.nan, frequency_error
    worst = errors[np.argmax(np.abs(errors))]
    locked = measure.locked(errors, frequency_error, PHASE_LIMIT_S, FREQUENCY_LIMIT)
    return locked, float(np.mean(errors)), float(worst), frequency_error


def step_pump_current(reference, feedback, time, charge, step_time):
    """Pump current that the loop shows after the phase step (A): the slope of the filter's charge in each
    reference cycle against that cycle's phase error.

    Each cycle's charge is taken between quiet points a quarter period before consecutive reference edges.
    """
    after = reference[reference >= step_time - 1e-12]
    window = feedback[(feedback > after[0] - 0.5 / REFERENCE_HZ) & (feedback < after[-1] + 0.5 / REFERENCE_HZ)]
    errors = measure.phase_errors(after, window)
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    quiet = after - 0.25 / REFERENCE_HZ
    if time.shape != charge.shape or quiet[0] < time[0] or quiet[-1] > time[-1]:
        raise ValueError("the filter charge does not cover the cycles after the step")
    if not np.all(np.isfinite(charge)):
        raise ValueError("the filter charge holds values that are not finite")
    if np.ptp(errors[:-1]) <= 0:
        raise ValueError("the phase error does not change after the step")
    per_cycle = np.diff(np.interp(quiet, time, charge))
    slope, _ = np.polyfit(errors[:-1], per_cycle, 1)
    if not slope > 0:
        raise ValueError("the filter charge falls as the feedback edge moves later, so up and down are swapped")
    return float(slope)


def step_error(reference, feedback, step_time, loop):
    """Largest difference between the simulated and the model's response to the phase step, as a share of it.

    The feedback's advance after the step is taken against its mean phase error over the cycles before it.
    """
    before = reference[(reference < step_time - 0.5 / REFERENCE_HZ)][-JUDGED_CYCLES:]
    after = reference[reference >= step_time - 1e-12]
    settled = float(np.mean(measure.phase_errors(before, feedback[feedback < before[-1] + 0.5 / REFERENCE_HZ])))
    window = feedback[(feedback > after[0] - 0.5 / REFERENCE_HZ) & (feedback < after[-1] + 0.5 / REFERENCE_HZ)]
    errors = measure.phase_errors(after, window)
    advance = 1 - (errors - settled) / STEP_S
    times = after + errors - step_time
    modelled = step_response(loop, times, step=1.0, pade_order=MODEL_PADE_ORDER) / loop.n
    return float(np.max(np.abs(advance - modelled))), advance, modelled


# whole deck at the typical corner

def deck_start(time, table, first, lock_v, tank_period):
    """The capacitors' offsets from the lock voltage (V) just before the reference's first edge, by the model's
    names.

    The varactors carry the tank's swing onto vtune, some 15 mV peak to peak at tt, so each node is averaged
    over START_TANK_PERIODS whole tank periods that end at the edge.
    """
    probes = {"c1": f"v({C1_NODE})", "c2": "v(xpll.vctrl)", "c3": "v(xpll.vtune)"}
    span = START_TANK_PERIODS * tank_period
    return {name: measure.integral(time, table[probe], first - span, first) / span - lock_v
            for name, probe in probes.items()}


def model_difference(reference, feedback, start, loop):
    """Largest difference (s) between the run's phase error and the model's from the same start, from
    COMPARED_FROM_CYCLE on, with both traces.

    start holds the capacitors' offsets from lock at the reference's first edge, and the run's first phase
    error is the model's starting lag.
    """
    window = feedback[(feedback > reference[0] - 0.5 / REFERENCE_HZ) & (feedback < reference[-1] + 0.5 / REFERENCE_HZ)]
    errors = measure.phase_errors(reference, window)
    if errors.size <= COMPARED_FROM_CYCLE:
        raise ValueError(f"only {errors.size} reference cycles to compare with the model")
    modelled = free_response(loop, reference - reference[0], errors[0], MODEL_PADE_ORDER, **start)
    return float(np.max(np.abs(errors - modelled)[COMPARED_FROM_CYCLE:])), errors, modelled


def whole_deck_lock(band, tail, vtune, vdd, target, loop):
    """Lock from preset codes with C1 started where the model's slowest mode stays out of the 50 ps lead."""
    offset = quiet_start(loop, PHASE_ERROR_S, MODEL_PADE_ORDER, idle=START_IDLE_S, read=PRESET_READ_S)
    spicerun.figure("c1_start_offset_mv", offset * 1e3)
    with started_in_lock("lock", band, tail, vtune, loop.kvco, vdd, target, c1_offset=offset) as run:
        enable, delay = reference_timing(run.last, run.period, run.pause)
        table = run.go_on(enable, delay, LOCK_S)
    lock_v = run.read_vtune - (DIVIDE / run.period / target - 1) * target / loop.kvco

    time = table["time"]
    reference = measure.crossings(time, table["v(ref_in)"], vdd / 2, +1)
    feedback = feedback_edges(table, vdd)
    window_start = LOCK_S - JUDGED_CYCLES / REFERENCE_HZ
    locked, mean_error, worst, frequency_error = lock_figures(
        reference, feedback, lambda start, stop: measure.mean_frequency(time, tank(table), 0.0, start, stop),
        window_start, LOCK_S)
    spicerun.figure("frequency_error_ppm", frequency_error * 1e6)
    spicerun.figure("vctrl_final_v", float(np.mean(table["v(xpll.vctrl)"][time >= window_start])))
    spicerun.figure("vtune_final_v", measure.integral(time, table["v(xpll.vtune)"], window_start, LOCK_S)
                    / (LOCK_S - window_start))
    spicerun.figure("power_mw", measure.average_power(time, table["i(vsupply)"], vdd, window_start, LOCK_S) * 1e3)
    if np.isfinite(mean_error):
        spicerun.figure("phase_error_final_ps", mean_error * 1e12)
        spicerun.figure("phase_error_worst_ps", worst * 1e12)
    spicerun.figure("locked_deck", int(locked))

    # the model from the run's own start, with the lock voltage that the preset read
    try:
        start = deck_start(time, table, reference[0], lock_v, run.period / DIVIDE)
        difference, _, modelled = model_difference(reference, feedback, start, loop)
    except ValueError as error:
        print(f"no comparison with the model: {error}", file=sys.stderr)
    else:
        spicerun.figure("deck_lock_vtune_v", lock_v)
        spicerun.figure("model_phase_error_final_ps", np.mean(modelled[reference >= window_start]) * 1e12)
        spicerun.figure("deck_model_error_ps", difference * 1e12)
    return locked


# ten transistor cycles at the other corners

def filter_charge(nzero, vctrl, vtune, values):
    r1, c1, c2, r3, c3 = values
    return c1 * np.asarray(nzero) + c2 * np.asarray(vctrl) + c3 * np.asarray(vtune)


def cycle_counts(tank_edges, feedback):
    """Oscillator cycles between consecutive feedback edges."""
    tank_edges = np.asarray(tank_edges)
    return np.diff(np.searchsorted(tank_edges, np.asarray(feedback)))


def correction_sign_right(mean_error, net_charge, kvco):
    """True when the charge moves the frequency against the phase error (positive error: feedback late)."""
    if not (np.isfinite(mean_error) and np.isfinite(net_charge) and np.isfinite(kvco)):
        raise ValueError("phase error, charge and gain must be finite")
    if mean_error == 0 or net_charge == 0 or kvco == 0:
        return False
    return bool(np.sign(net_charge * kvco) == np.sign(mean_error))


def checked_stop(first):
    """End of the ten cycles' run: half a period after the last checked reference edge, where the window
    that pairs feedback edges with it closes."""
    return first + (CHECKED_CYCLES - 0.5) / REFERENCE_HZ


def transistor_cycles(band, tail, vtune, kvco, vdd, target, values):
    with started_in_lock("cycles", band, tail, vtune, kvco, vdd, target, prefix="cycles_",
                         tolerance=CYCLES_PRESET_TOLERANCE, tries=CYCLES_PRESET_TRIES) as run:
        enable, delay = reference_timing(run.last, run.period, run.pause)
        first = delay + REFERENCE_RAMP_S / 2
        stop = checked_stop(first)
        table = run.go_on(enable, delay, stop)

    time = table["time"]
    reference = measure.crossings(time, table["v(ref_in)"], vdd / 2, +1)
    feedback = feedback_edges(table, vdd)
    reference = reference[reference >= first - 1e-12][:CHECKED_CYCLES]
    if reference.size < CHECKED_CYCLES:
        raise spicerun.SimulationError(f"only {reference.size} reference edges in the checked cycles")
    window = feedback[(feedback > reference[0] - 0.5 / REFERENCE_HZ) & (feedback < reference[-1] + 0.5 / REFERENCE_HZ)]
    counts = cycle_counts(measure.crossings(time, tank(table), 0.0, +1), window)
    try:
        errors = measure.phase_errors(reference, window)
        paired = True
    except ValueError as problem:
        print(f"feedback edges do not pair with the reference: {problem}", file=sys.stderr)
        errors, paired = np.array([np.nan]), False

    # charge over whole cycles, between quiet points just before the first and last reference edges
    start = np.searchsorted(time, reference[0] - 0.25 / REFERENCE_HZ)
    end = np.searchsorted(time, reference[-1] - 0.25 / REFERENCE_HZ)
    charge = filter_charge(table["v(xpll.xlpf.nzero)"], table["v(xpll.vctrl)"], table["v(xpll.vtune)"], values)
    net_charge = charge[end] - charge[start]
    right_count = bool(counts.size == CHECKED_CYCLES - 1 and np.all(counts == DIVIDE) and window.size == reference.size)
    right_sign = paired and correction_sign_right(float(np.mean(errors)), net_charge, kvco)

    spicerun.figure("cycles_count_min", int(counts.min()) if counts.size else 0)
    spicerun.figure("cycles_count_max", int(counts.max()) if counts.size else 0)
    if paired:
        spicerun.figure("cycles_phase_error_ps", float(np.mean(errors)) * 1e12)
    spicerun.figure("cycles_net_charge_fc", net_charge * 1e15)
    locked = right_count and paired and right_sign
    spicerun.figure("locked_cycles", int(locked))
    return locked


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    target = DIVIDE * REFERENCE_HZ
    cpu_start = spicerun.cpu_seconds()

    # the logic calibrates the tail at mid code before the band search, and power is judged at that code
    tail = oscillator.calibrated_tail(oscillator.CALIBRATION_BAND, oscillator.MID_V,
                                      start=oscillator.CALIBRATION_START_CODE)
    spicerun.figure("tail_code", tail)
    band, vtune = oscillator.setting_for(target, tail, start=SEARCH_START_BAND)
    spicerun.figure("band_code", band)
    spicerun.figure("lock_vtune_v", vtune)
    f0, k1, k2, swing = fit_oscillator(band, tail, vtune)
    spicerun.figure("fitted_f0_ghz", f0 / 1e9, digits=8)
    spicerun.figure("kvco_mhz_per_v", k1 / 1e6)
    delay = divider_delay(f0, swing, vdd)
    spicerun.figure("divider_delay_ps", delay * 1e12)
    icp = pump_current(vtune, vdd)
    spicerun.figure("icp_ua", icp * 1e6)
    _, detector_delay = model_bench.detector(vdd)
    spicerun.figure("detector_delay_ps", detector_delay * 1e12)
    values = filter_values(vtune)
    for name, value, scale in zip(["r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf"], values,
                                  [1e-3, 1e12, 1e12, 1e-3, 1e12]):
        spicerun.figure(f"filter_{name}", value * scale)

    peak_time, response_s = response_window(model_loop(icp, k1, values, detector_delay))
    spicerun.figure("model_peak_time_us", peak_time * 1e6)
    spicerun.figure("response_window_us", response_s * 1e6)

    # settling run with the fitted oscillator and dividers, then a phase step
    table, step_time = fitted_run((f0, k1, k2), delay, vtune, vdd, response_s)
    time = table["time"]
    reference = measure.crossings(time, table["v(ref_in)"], vdd / 2, +1)
    feedback = measure.crossings(time, table["v(fb)"], vdd / 2, +1)
    window_start = step_time - (JUDGED_CYCLES + 0.5) / REFERENCE_HZ

    def fitted_frequency(start, stop):
        inside = (feedback >= start - 0.5 / REFERENCE_HZ) & (feedback <= stop + 0.5 / REFERENCE_HZ)
        edges = feedback[inside]
        return DIVIDE * (edges.size - 1) / (edges[-1] - edges[0])

    settled_vtune = float(np.mean(table["v(vtune)"][(time >= window_start) & (time < step_time)]))
    settled, mean_error, worst, frequency_error = lock_figures(
        reference, feedback, fitted_frequency, window_start, step_time - 0.5 / REFERENCE_HZ)
    spicerun.figure("settling_vtune_v", settled_vtune)
    spicerun.figure("settling_frequency_error_ppm", frequency_error * 1e6)
    if np.isfinite(mean_error):
        spicerun.figure("settling_phase_error_ps", mean_error * 1e12)
        spicerun.figure("settling_phase_error_worst_ps", worst * 1e12)
    spicerun.figure("locked_settling", int(settled))

    kvco = k1 + 2 * k2 * (settled_vtune - vtune)
    error, _, _ = step_error(reference, feedback, step_time, model_loop(icp, kvco, values, detector_delay))
    spicerun.figure("model_error_pct", error * 100)

    # the pump as the step drives it, beside its pulsed reading
    charge = filter_charge(table["v(xlpf.nzero)"], table["v(vctrl)"], table["v(vtune)"], values)
    spicerun.figure("icp_step_ua", step_pump_current(reference, feedback, time, charge, step_time) * 1e6)
    spicerun.figure("pump_gate_swing_mv", np.ptp(table["v(xcp.pgate)"][time >= step_time]) * 1e3)
    cpu_fitted = spicerun.cpu_seconds() - cpu_start
    spicerun.figure("cpu_fitted_s", cpu_fitted)

    if corner["corner"] in WHOLE_DECK_CORNERS:
        locked = whole_deck_lock(band, tail, vtune, vdd, target, model_loop(icp, k1, values, detector_delay, delay))
    else:
        cycles = transistor_cycles(band, tail, settled_vtune, kvco, vdd, target, values)
        locked = settled and cycles
    spicerun.figure("cpu_deck_s", spicerun.cpu_seconds() - cpu_start - cpu_fitted)
    spicerun.figure("locked", int(locked))
    spicerun.figure("cpu_s", spicerun.cpu_seconds() - cpu_start)


if __name__ == "__main__":
    spicerun.bench_main(main, "loop")
