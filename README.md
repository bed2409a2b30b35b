# 6.4 GHz integer-N clock generator on IHP SG13G2

This IP is an integer-N charge-pump PLL that multiplies a 195 to 200 MHz reference by 32 to clock a stacked-memory PHY at 6.24 to 6.40 GHz. A differential Colpitts LC oscillator with a 15-unit thermometer capacitor bank and a segmented MOS varactor sets the frequency, and a control block in synthesisable SystemVerilog (pll_ctrl) calibrates the tail current and the band after reset and then watches the lock. Post-dividers give /1, /2 and /4, and a CML driver delivers the clock. Every analog block is a hand-written transistor netlist on sg13_lv devices at 1.2 V (1.14 to 1.26 V), from -40 to 105 C, and a NumPy/SciPy phase-domain model predicts the loop's bandwidth, phase margin, lock time and jitter from what the benches measure on those netlists.

```
            ┌──────────────────────── pll_ctrl (rtl/) ─────────────────────────┐
            │ band[14:0]  tail[4:0]  hold  cp_en  div_sel, div_req   lock, lol │
            └────┬───────────┬─────────┬─────┬──────────┬──────────────▲───▲───┘
                 │           │         │     │          │   clk_logic  │   │ fb_half, amp_ok
ref_in ─► pfd ─up/dn─► cp ─► lpf ─vtune─► vco ◄─ coil, vco_bank         │   │
           ▲                              │ tankp/tankn                 │   │
           │ fb (200 MHz)                 ├─► div2_cml ─► div_tspc ─► fb, fb_half
           └──────────────────────────────┤              (ref_buf /2 ─► clk_logic)
                                          ├─► postdiv ─► outbuf ─► clk_out_p/n
                                          └─► peakdet ─► amp_ok
bias ─► reference currents and vhold to every block
```

## Results

Every figure comes from the signoff run that CI made on commit fef941f (`signoff run signoff/pll.toml` inside `.ci/run`, held to two cores, 2026-12-24), at the specification's corners: tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C) and fast (ff, 1.26 V, -40 C), with the startup bench at both temperature ends of each. Schematic means ngspice on the transistor netlists, and model means the phase-domain model fed with what the model bench measured on those netlists at the corner.

| Row | Limit | tt | slow | fast | Source and bench |
|---|---|---|---|---|---|
| band_low (GHz) | at most 6.2 | 5.799 | 5.696 | 5.879 | schematic, vco |
| band_high (GHz) | at least 6.45 | 6.536 | 6.485 | 6.555 | schematic, vco |
| band_overlap (%) | at least 30 | 264 | 201 | 327 | schematic, vco |
| tuning_headroom (%) | at least 0.3 | -0.10 | -0.20 | -0.06 | schematic, vco at the calibrated tail code 20 (missed) |
| startup, gm margin at -40 / 105 C | at least 2 | 1.71 / 1.70 | 1.48 / 1.50 | 1.96 / 1.91 | schematic, startup (missed) |
| swing_hold at -40 / 105 C | at least 1.5 | 1.99 / 3.51 | 1.97 / 2.64 | 1.86 / 4.88 | schematic, startup |
| bandwidth_min (MHz) | at least 2 | 2.50 | 2.06 | 2.58 | model |
| bandwidth_max (MHz) | at most 5 | 4.19 | 3.76 | 4.35 | model |
| phase_margin (deg) | at least 50 | 55.7 | 54.6 | 57.2 | model |
| jitter (ps) | at most 1.5 (stretch 1.1) | | 0.52 | | model |
| lock_time (us) | at most 10 | 8.09 | 8.63 | 7.65 | model |
| amplitude_model (%) | at most 15 (stretch) | 19.9 | 15.2 | 22.5 | model against schematic (missed) |
| spur, worst of 0.3, 0.6, 0.9 V (dBc) | at most -42 | -89.0 | -90.1 | -88.1 | schematic, pfdcp |
| phase_error, worst of 0.3, 0.6, 0.9 V (ps) | -25 to 25 | -2.30 | +5.50 | -4.90 | schematic, pfdcp |
| phase_error_mismatch, 3 sigma of 20 samples (ps) | -25 to 25 | -22.4 to +24.1 | | | schematic, pfdcp |
| mode_switch | at least 0.75 | 0.438 | 0.368 | 0.451 | schematic, outclk (missed) |
| lock_typical: whole transistor deck for 0.24 us at tt | locked | 1 | | | schematic, loop |
| lock: settling run with fitted oscillator and dividers, then ten transistor cycles | locked | 1 (whole deck) | 1 | 1 | schematic, loop |
| model_agreement (%) | at most 20 | 11.8 | 12.7 | 12.6 | schematic against model, loop |
| power (mW) | at most 36 (stretch 24) | 17.5 | | | schematic, loop, whole deck at tail code 20 |
| logic_failures, logic_cases, logic_reset | 0, at least 6, 0 | 0, 26, 0 | | | Icarus, logic |
| flow_setup, flow_hold, flow_violations, logic_power | | | | | not built |

The whole deck at tt starts from the band and control voltage that the oscillator bench finds for 6.4 GHz at the tail code of the amplitude calibration (band 1, code 20), with the filter charged and the reference leading by 50 ps. Its free run stops at 12 ns and reads 16 ppm off, and the lock run continues from it. Over the last 20 reference cycles, from 140 to 240 ns, the phase error is 11.0 ps (worst 14.8 ps) and the frequency error 64 ppm, against the lock criterion of 50 ps and 200 ppm (`doc/plots/lock_tt.png`). The loop bench at tt took 1305 s of CPU in that run, 1149 s of it in the whole-deck runs.

Figures marked schematic come from ngspice on the transistor netlists with the kit's junction areas and estimated wire loads. No block was drawn at that commit, so no figure in the table comes from an extracted layout. The capacitor bank is now drawn, every bench simulates its extraction, and its own checks and figures are in the datasheet (Capacitor bank layout). Figures marked model come from the phase-domain model in `model/`, fed with what the model bench measured on the netlists at that corner. Rows that are missed are listed in `signoff/pending` with their best figure and cause, together with every part of the specification not yet built. `doc/datasheet.md` gives the ports and the rest of the figures, and `doc/failures.md` the design failures met on the way.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, and SIGNOFF FAIL that something failed that is not.

The main job, the closed loop on transistors at the typical corner followed by the loop model at the gain, pump current and filter that the loop bench measured:

    make loop

The tests: the unit tests, then the drawn bank (`make layout`, then `signoff run signoff/vco_bank.toml`), then `signoff run signoff/pll.toml` whole, then the open items:

    make test

Both targets install the Python packages first. `.ci/run` runs `make test` with an empty HOME and prints its wall time and the CPU time of everything it started.

CI was run on commit fef941f in a clean clone with an empty HOME, held to two cores (`taskset -c 0,1 bash .ci/run`), with no other work on the machine: 779 unit tests passed, the signoff run ended SIGNOFF OPEN with every failing item on the pending list, and all three planted faults were caught. It printed a wall time of 4965 s (83 minutes) and a CPU time of 8658 s user and 47 s system, 145.1 CPU minutes, within the 150 CPU minutes, faults included, that the architecture (Benches) allocates to a whole run. No single bench run took more than 1305 s of CPU (the loop bench at tt). A second run of the same kind on commit b7ffb2e, which shares the amplitude calibration's reading and the oscillator point's commands with the startup bench's session, passed as well (SIGNOFF OPEN, three faults caught) in 4799 s of wall time (80 minutes) and 8331 s user and 42 s system of CPU, 139.6 minutes (loop 37.9, outclk 25.8, vco 21.9, model 14.1 and its fault 15.3, pfdcp 7.4 and its samples 9.3, startup 6.0); outclk, vco, model and its fault are again over their allocations. The two CI runs before the last CPU cuts, on commits 26b2601 and 07fb561, took 186.5 and 183.0 CPU minutes and 105 minutes of wall time, with the same figures as this run except those noted in `doc/failures.md` (Cuts kept in that round).

After `make test`, `.ci/run` prints the CPU time by bench with `scripts/cpu_report.py`, summed from the `bench_cpu_s` figure that every command bench prints last, against the allocation for the three corners. In the run of commit fef941f, with the run of commit 26b2601 beside it:

| Bench | Runs | CPU (min) | Before the cuts (min) | Allocation (min) |
|---|---|---|---|---|
| loop | 3 | 38.9 | 49.2 | 40 |
| outclk | 3 | 27.4 | 33.7 | 15 (over) |
| vco | 3 | 22.6 | 32.4 | 18 (over) |
| model | 3 | 15.1 | 19.0 | 12 (over) |
| fault filter_c2 (model bench) | 3 | 15.6 | 16.1 | 12 (over) |
| pfdcp mismatch samples | 60 | 9.3 | 10.4 | 10 |
| pfdcp | 9 | 7.7 | 9.8 | 9 |
| startup | 6 | 6.5 | 13.8 | 9 |
| fault replica_off (pfdcp bench) | 9 | 1.2 | 1.1 | 9 |
| logic bench and its fault | 2 | 0.1 | 0.1 | 10, shared with the flow, the behavioural view and the unit tests (17 s) |
| all benches | | 144.5 | 185.7 | 150 |

The whole run is within its budget, but outclk, vco, model and the model bench's fault are over their allocations, and the outclk bench at fast (611 s) is over 10 CPU minutes a corner. Every vco point restarts from its operating point and every outclk event keeps its spacing, because the shorter runs that were tried moved tuning_headroom and min_pulse_ratio (`doc/failures.md`, Cuts that moved the figures). These misses are listed in `signoff/pending` as cpu_budget. The CPU time of one run varies by up to 25 % on this machine: the startup bench's 6 ns hold run at tt and -40 C took 12.7 and 15.9 s of CPU in two runs alone and 13.1 to 15.3 s in six runs two at a time.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the coil model and pll_analog, which instantiates the blocks |
| rtl/, tb/ | pll_ctrl, one module a file, and its self-checking testbench around a behavioural model of the analog side |
| scripts/ | the command benches (vco, startup, pfdcp, outclk, loop, model, logic), the oscillator runs they share, the ngspice runner, the measurement code and the plots |
| bench/ | plain ngspice decks used while designing the blocks, and the fitted oscillator and dividers of the loop bench |
| model/ | the phase-domain loop model, its acquisition and noise |
| tests/ | pytest, with cases/ for inputs the project writes |
| layout/ | the Magic script that draws the capacitor bank; `make layout` writes vco_bank.mag beside it, which is not committed |
| signoff/ | pll.limits.toml and vco_bank.limits.toml (the locked copies), pll.toml, vco_bank.toml, the planted faults and pending |
| doc/ | the datasheet, design_review.rst, failures.md, model.md and the plots |
