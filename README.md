# 6.4 GHz integer-N clock generator on IHP SG13G2

This IP is an integer-N charge-pump PLL that multiplies a 195 to 200 MHz reference by 32 to clock a stacked-memory PHY at 6.24 to 6.40 GHz. A differential Colpitts LC oscillator with a 15-unit thermometer capacitor bank and a segmented MOS varactor sets the frequency. Post-dividers give /1, /2 and /4, and a CML driver delivers the clock. Every analog block is a hand-written transistor netlist on sg13_lv devices at 1.2 V (1.14 to 1.26 V), from -40 to 105 C.

```
ref_in ─► pfd ─up/dn─► cp ─► lpf ─vtune─► vco ◄─ coil, vco_bank
           ▲                               │ tankp/tankn
           │ fb (200 MHz)                  ├─► div2_cml ─► div_tspc ─► fb, fb_half
           └───────────────────────────────┤              (ref_buf /2 ─► clk_logic)
                                           ├─► postdiv ─► outbuf ─► clk_out_p/n
                                           └─► peakdet ─► amp_ok
bias ─► reference currents and vhold to every block
```

## Results

The table gives every row of the specification that has a bench, at the typical (tt), slow and fast corners of `signoff/pll.limits.toml`. Each schematic figure was printed by `signoff sim signoff/pll.toml BENCH --corner C`, and the same commands run inside `signoff run`. Rows that are missed are listed in `signoff/pending` with their cause.

| Row | Limit | tt | slow | fast | Source and run |
|---|---|---|---|---|---|
| band_low (GHz) | at most 6.2 | 5.932 | 5.823 | 6.039 | schematic, vco bench |
| band_high (GHz) | at least 6.45 | 6.748 | 6.658 | 6.812 | schematic, vco bench |
| band_overlap (%) | at least 30 | 388 | 341 | 514 | schematic, vco bench |
| startup, gm margin at -40 / 105 C | at least 2 | 0.89 / 1.01 | 0.83 / 0.96 | 0.97 / 1.05 | schematic, startup bench (missed) |
| spur (dBc) | at most -42 | -81.3 | -82.6 | -83.0 | schematic, pfdcp bench |
| phase_error (ps) | -25 to 25 | -35.3 | +67.6 | -35.9 | schematic, pfdcp bench (missed) |
| mode_switch | at least 0.75 | 0.889 | 0.745 | 0.910 | schematic, outclk bench (missed at slow) |
| lock_typical, lock | locked | 1 | 1 | 1 | schematic, loop bench, whole transistor deck |
| power (mW) | at most 36 | 16.2 | | | schematic, loop bench, /1 at 6.4 GHz |

More figures from the same runs:

| Figure | tt | slow | fast | Source and run |
|---|---|---|---|---|
| oscillator gain at the 6.4 GHz band, mid window (MHz/V) | 425 | 402 | 408 | schematic, vco bench |
| gain departure from its mean over the window (%) | 23.6 | 37.0 | 22.5 | schematic, vco bench |
| least fine range of a band (%) | 3.19 | 2.95 | 3.38 | schematic, vco bench |
| fixed-code drift, -40 to 105 C and 1.14 to 1.26 V (%) | 1.47 | 1.47 | 1.62 | schematic, vco bench |
| band and oscillator gain at the lock point (MHz/V) | 5, 463 | 4, 373 | 7, 374 | schematic, loop bench |
| final phase error at the detector inputs (ps) | -8.0 | +27.5 | -13.8 | schematic, loop bench |
| frequency error over the last 20 reference cycles (ppm) | +4.2 | +120 | +0.2 | schematic, loop bench |
| CPU time of the 0.8 us closed-loop run (s) | 2425 | 2914 | 2807 | schematic, loop bench |
| supply power, /1 at 6.4 GHz (mW) | 16.2 | 14.6 | 16.7 | schematic, loop bench |
| loop crossover, phase margin, closed-loop bandwidth | 1.80 MHz, 58.9 deg, 2.96 MHz | | | model, `python3 -m model.design --kvco 463.31e6 --r1 6.5e3 --c1 51.5e-12` |

The closed loop starts from the band and control voltage that a short oscillator run of its own finds for 6.4 GHz, with the filter charged to that voltage and the reference leading the feedback by 50 ps. The phase error settles from 50 ps to -8 ps within about 400 ns (`doc/plots/lock_tt.png`, made by `scripts/plots.py` from that run). The run lasts 0.8 us at 50 time steps per oscillator cycle, because the whole deck takes 3.0 to 3.6 s of CPU for each simulated ns and 1.2 us would take 60 to 75 minutes a corner. The loop bench's time-out is 90 minutes. The slow and fast corners use the same whole deck, so the two-run replacement for runs over 30 minutes is not needed for the lock row. At the slow corner the phase error is still settling at the end (+27.5 ps, 120 ppm), inside the lock criterion of 50 ps and 200 ppm.

Figures marked schematic come from ngspice on the transistor netlists with the kit's junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. Figures marked model come from the phase-domain model in `model/`.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Python 3 with NumPy, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The closed loop on transistors at the typical corner, followed by the loop model at the gain that the loop bench measured:

    make loop

The unit tests, then `signoff run signoff/pll.toml` whole, then the open items:

    make test

Both targets install the Python packages of `requirements.txt` first. `.ci/run` runs `make test` with an empty HOME and prints its own wall time.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the coil model and pll_analog, which instantiates the blocks |
| scripts/ | the command benches (vco_bench.py, loop_bench.py), the oscillator runs they share, the ngspice runner and the measurement code |
| bench/ | plain ngspice decks used while designing the blocks |
| model/ | the phase-domain loop model |
| tests/ | pytest, with cases/ for inputs the project writes |
| signoff/ | pll.limits.toml (the locked copy), pll.toml and pending |
| doc/ | the datasheet, design_review.rst and failures.md |
