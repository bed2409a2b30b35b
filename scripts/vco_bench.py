"""Band coverage, overlap, gain and drift of the oscillator with its bank and real loads."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

WINDOW_POINTS_V = (0.3, 0.6, 0.9)
GAIN_POINTS_V = (0.45, 0.75)
TARGET_HZ = 6.4e9
DRIFT_TEMPS = (-40, 105)
DRIFT_SUPPLIES = (1.14, 1.26)
DRIFT_CONDITIONS = [(temp, supply) for temp in DRIFT_TEMPS for supply in DRIFT_SUPPLIES]

# a band counts while its swing grows or holds after the kick
HOLD_SHARE = 0.97

# Every run starts the post-divider's select flops in divide by one, the mode their tied inputs give. From the
# operating point alone some runs hold divide by four until 2.6 ns, and the switch pulls the tank about 0.1 %
# lower inside the measure window. The swing still settles from the kick and the gate bias for several ns,
# so the run length sets the figures and stays at 3 ns.
STOP_S = 3.0e-9

# band search and lock, as the control logic runs them
REFERENCES_HZ = (195e6, 200e6)
FEEDBACK_DIVIDE = 32
WINDOW_COUNT = 96
SEARCH_SHIFT = 0.003


def holds(t, difference):
    """(swing, whether it holds): the last measure window's swing against the one before it."""
    stop = t[-1]
    late = 0.5 * float(np.ptp(difference[t >= stop - oscillator.MEASURE_S / 2]))
    early_window = (t >= stop - oscillator.MEASURE_S) & (t < stop - oscillator.MEASURE_S / 2)
    if np.count_nonzero(early_window) < 2:
        raise ValueError("the run is too short to compare two windows")
    early = 0.5 * float(np.ptp(difference[early_window]))
    return late, late >= oscillator.MIN_SWING_V and late >= HOLD_SHARE * early


def run_held(points, tag, tail):
    """[(frequency or None, swing, vhold)] for each point at one tail code, None where the swing rings down."""
    # Every point starts from its own operating point. A run continued across control voltages still read
    # 0.26 % low 3 ns after the step, since the varactor gates follow through their 31 kohm feeds, and one
    # continued into the next band stayed within 0.05 % of the old band's frequency for 1 ns, because the new
    # switch conducts only once its nodes have discharged through 52 kohm.
    results = []
    for table in oscillator.run_tables(points, tail, tag=tag, stop=STOP_S, klu=True, divide_by_one=True):
        t = table["time"]
        difference = table["v(tankp)"] - table["v(tankn)"]
        swing, held = holds(t, difference)
        frequency = None
        if held:
            frequency = measure.mean_frequency(t, difference, 0.0, t[-1] - oscillator.MEASURE_S, t[-1])
        results.append((frequency, swing, float(np.mean(table["v(vhold)"]))))
    return results


def checked_table(table, voltages=WINDOW_POINTS_V):
    """The band table {band: {vtune: Hz}} with every band and control voltage present and finite."""
    missing = [(band, v) for band in range(oscillator.BANDS) for v in voltages
               if band not in table or v not in table[band]]
    if missing:
        raise ValueError(f"band table lacks {missing[:4]}")
    values = np.array([[table[band][v] for v in voltages] for band in range(oscillator.BANDS)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("band table holds a frequency that is not a positive number")
    return values


def coverage(table, missing=()):
    """band_low, band_high (Hz), least overlap and least fine range (both %) from the band table.

    A missing band covers nothing, so the overlap on either side of it is -100 % and the ends come from the
    bands that hold.
    """
    missing = set(missing)
    if missing >= set(range(oscillator.BANDS)):
        raise ValueError("no band holds its swing")
    full = {band: (table.get(band, {}) if band not in missing else {v: 1.0 for v in WINDOW_POINTS_V})
            for band in range(oscillator.BANDS)}
    values = checked_table(full)
    held = np.array([band not in missing for band in range(oscillator.BANDS)])
    low_end = values.min(axis=1)
    high_end = values.max(axis=1)
    middle = values[:, WINDOW_POINTS_V.index(oscillator.MID_V)]

    # code 0 is the fastest band, so every step must lower the mid-window frequency
    step = middle[:-1] - middle[1:]
    both = held[:-1] & held[1:]
    if np.any(step[both] <= 0):
        band = int(np.flatnonzero(both & (step <= 0))[0])
        raise ValueError(f"band {band + 1} is not slower than band {band} at mid window")
    overlap = np.full(step.shape, -1.0)
    overlap[both] = (high_end[1:][both] - low_end[:-1][both]) / step[both]
    fine = (high_end[held] - low_end[held]) / middle[held]
    return {
        "band_low": float(low_end[held].min()),
        "band_high": float(high_end[held].max()),
        "overlap_pct": float(overlap.min() * 100),
        "fine_range_pct": float(fine.min() * 100),
    }


def band_holding(table, target_hz, missing=()):
    """The band whose window holds the target, the one with its mid frequency nearest when several do."""
    values = checked_table({band: (table.get(band, {}) if band not in missing else {v: 1.0 for v in WINDOW_POINTS_V})
                            for band in range(oscillator.BANDS)})
    middle = values[:, WINDOW_POINTS_V.index(oscillator.MID_V)]
    holding = [band for band in range(oscillator.BANDS)
               if band not in missing and values[band].min() <= target_hz <= values[band].max()]
    if not holding:
        raise ValueError(f"no band holds {target_hz / 1e9:.3f} GHz")
    return min(holding, key=lambda band: abs(middle[band] - target_hz))


def gain_profile(voltages, frequencies):
    """Gain at mid window (Hz/V, central difference) and the largest departure of a local gain from the mean (%)."""
    order = np.argsort(voltages)
    v = np.asarray(voltages, dtype=float)[order]
    f = np.asarray(frequencies, dtype=float)[order]
    if v.size < 3 or np.any(np.diff(v) <= 0) or not np.all(np.isfinite(f)):
        raise ValueError("gain profile needs three or more distinct control voltages with finite frequencies")
    middle = np.searchsorted(v, oscillator.MID_V)
    if not (0 < middle < v.size - 1 and v[middle] == oscillator.MID_V):
        raise ValueError("gain profile needs points on both sides of mid window")
    at_mid = (f[middle + 1] - f[middle - 1]) / (v[middle + 1] - v[middle - 1])
    mean = (f[-1] - f[0]) / (v[-1] - v[0])
    local = np.diff(f) / np.diff(v)
    return float(at_mid), float(np.max(np.abs(local / mean - 1)) * 100)


def drift(frequencies, reference_hz):
    """Spread of the frequencies as a share (%) of the reference."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2 or not np.all(np.isfinite(frequencies)) or not reference_hz > 0:
        raise ValueError("drift needs two or more finite frequencies and a positive reference")
    return float(np.ptp(frequencies) / reference_hz * 100)


def search_candidates(hold_frequencies, target_hz, count=WINDOW_COUNT):
    """Bands that the band search can end on, from every band's frequency at the hold voltage.

    A count of W or more keeps a trial bit. A band at or above the target always counts W, and one down to
    1/W below it may, so the search ends between the slowest band of the first kind and that of the second.
    When no band reaches, the search ends on code 0.
    """
    values = np.array([hold_frequencies[band] for band in range(oscillator.BANDS)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) >= 0):
        raise ValueError("hold frequencies must fall as the code rises")

    def slowest(limit):
        reaching = np.flatnonzero(values >= limit)
        return int(reaching[-1]) if reaching.size else 0

    return list(range(slowest(target_hz), slowest(target_hz * (1 - 1 / count)) + 1))


def headroom(window_ends, target_hz, shift=SEARCH_SHIFT):
    """Least margin (% of the carrier) between the frequencies lock needs and a band's window ends.

    window_ends is the band's (low end, high end) in Hz where it runs. The loop needs the target moved by
    the search-to-lock shift either way.
    """
    low, high = (float(value) for value in window_ends)
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low or not target_hz > 0:
        raise ValueError("headroom needs a window whose high end is above its low end")
    below = (target_hz * (1 - shift) - low) / target_hz
    above = (high - target_hz * (1 + shift)) / target_hz
    return float(min(below, above) * 100)


def write_tuning(table, path):
    """The band table as CSV (band, then one column a control voltage, in GHz) for the tuning-curve plot."""
    values = checked_table(table)
    lines = ["band," + ",".join(f"{v:g}" for v in WINDOW_POINTS_V)]
    lines += [f"{band}," + ",".join(f"{value / 1e9:.6f}" for value in row) for band, row in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")


def scaled_table(table, ratios):
    """The corner's band table moved by the fixed-code drift {vtune: ratio} measured at another end."""
    voltages = sorted(ratios)
    return {band: {v: frequency * float(np.interp(v, voltages, [ratios[point] for point in voltages]))
                   for v, frequency in curve.items()} for band, curve in table.items()}


def end_headroom(tables, vhold, targets):
    """Least headroom (%) over every band searched at one end and run at another, and every target."""
    margins = []
    for search_at in tables:
        hold = {band: float(np.interp(vhold[search_at], WINDOW_POINTS_V,
                                      [tables[search_at][band][v] for v in WINDOW_POINTS_V]))
                for band in range(oscillator.BANDS)}
        for target in targets:
            for chosen in search_candidates(hold, target):
                for run_at in tables:
                    if run_at != search_at:
                        curve = tables[run_at][chosen]
                        ends = (curve[oscillator.WINDOW_V[0]], curve[oscillator.WINDOW_V[1]])
                        margins.append(headroom(ends, target))
    if not margins:
        raise ValueError("headroom needs two or more ends")
    return min(margins)


def fixed_code_drift(table, band, tail, own, own_vhold):
    """({condition: {vtune: frequency ratio}}, {condition: vhold}) of one band at the temperature and supply ends.

    own is the corner's (temp, supply). An end that equals it is the window run itself, so its ratios are 1
    and its vhold comes from own_vhold {vtune: level} of the window runs.
    """
    # The code calibrated at the corner stands in for the one calibrated at each search end, because four
    # more calibrations, with these runs repeated at each code, would add about half again to the CPU time.
    points = [(band, v, *condition) for condition in DRIFT_CONDITIONS if condition != tuple(own)
              for v in WINDOW_POINTS_V]
    runs = run_held(points, "drift", tail)
    ratios = {}
    vhold = {}
    for (_, v, *condition), (frequency, _, level) in zip(points, runs):
        if frequency is None:
            raise ValueError(f"band {band} rings down at {tuple(condition)} and {v} V")
        ratios.setdefault(tuple(condition), {})[v] = frequency / table[band][v]
        vhold[tuple(condition)] = level
    if tuple(own) in DRIFT_CONDITIONS:
        ratios[tuple(own)] = {v: 1.0 for v in WINDOW_POINTS_V}
        vhold[tuple(own)] = own_vhold[WINDOW_POINTS_V[-1]]
    return {condition: ratios[condition] for condition in DRIFT_CONDITIONS}, \
        {condition: vhold[condition] for condition in DRIFT_CONDITIONS}


def main():
    tail = oscillator.calibrated_tail(oscillator.CALIBRATION_BAND, oscillator.MID_V,
                                      start=oscillator.CALIBRATION_START_CODE)
    spicerun.figure("tail_code", tail)

    points = [(band, v) for v in WINDOW_POINTS_V for band in range(oscillator.BANDS)]
    results = run_held(points, "window", tail)
    table = {}
    missing = set()
    for (band, v), (frequency, _, _) in zip(points, results):
        if frequency is None:
            missing.add(band)
        else:
            table.setdefault(band, {})[v] = frequency
    figures = coverage(table, missing)
    spicerun.figure("band_low_ghz", figures["band_low"] / 1e9)
    spicerun.figure("band_high_ghz", figures["band_high"] / 1e9)
    spicerun.figure("overlap_pct", figures["overlap_pct"])
    spicerun.figure("bands_missing", len(missing))
    spicerun.figure("fine_range_pct", figures["fine_range_pct"])
    spicerun.figure("swing_min_v", min(swing for _, swing, _ in results))
    if missing:
        raise ValueError(f"bands {sorted(missing)} ring down, so gain and headroom are not measured")
    write_tuning(table, spicerun.folder() / "tuning.csv")

    # gain of the band that holds 6.4 GHz
    band = band_holding(table, TARGET_HZ)
    gain_runs = run_held([(band, v) for v in GAIN_POINTS_V], "gain", tail)
    if any(frequency is None for frequency, _, _ in gain_runs):
        raise ValueError(f"band {band} rings down inside the window")
    profile = {v: table[band][v] for v in WINDOW_POINTS_V}
    profile.update({v: frequency for v, (frequency, _, _) in zip(GAIN_POINTS_V, gain_runs)})
    kvco, spread = gain_profile(list(profile), list(profile.values()))
    spicerun.figure("band_for_6g4", band)
    spicerun.figure("kvco_mhz_per_v", kvco / 1e6)
    spicerun.figure("kvco_spread_pct", spread)

    # fixed-code drift over the temperature and supply ends
    corner = spicerun.corner()
    ratios, vhold = fixed_code_drift(table, band, tail, (corner["temp"], corner["vdd"]),
                                     {v: level for (code, v), (_, _, level) in zip(points, results) if code == band})
    at_mid = [ratio[oscillator.MID_V] * table[band][oscillator.MID_V] for ratio in ratios.values()]
    spicerun.figure("drift_pct", drift(at_mid, table[band][oscillator.MID_V]))
    for condition in DRIFT_CONDITIONS:
        name = f"vhold_{condition[0]:g}c_{condition[1]:g}v".replace("-", "m").replace(".", "p")
        spicerun.figure(name, vhold[condition])

    # band searched at one end and run at another
    targets = [FEEDBACK_DIVIDE * reference for reference in REFERENCES_HZ]
    tables = {condition: scaled_table(table, ratio) for condition, ratio in ratios.items()}
    spicerun.figure("headroom_pct", end_headroom(tables, vhold, targets))


if __name__ == "__main__":
    spicerun.bench_main(main, "vco")
