# 6.4 GHz integer-N clock generator on IHP SG13G2

This IP is an integer-N charge-pump PLL that multiplies a 195 to 200 MHz reference by 32 to clock a stacked-memory PHY at 6.24 to 6.40 GHz. A differential Colpitts LC oscillator with a 15-unit thermometer capacitor bank and a segmented MOS varactor sets the frequency, and a control block in synthesisable SystemVerilog (pll_ctrl) calibrates the tail current and the band after reset and then watches the lock. Post-dividers give /1, /2 and /4, and a CML driver delivers the clock. Every analog block is a hand-written transistor netlist on sg13_lv devices at 1.2 V (1.14 to 1.26 V), from -40 to 105 C, and a NumPy/SciPy phase-domain model predicts the loop's bandwidth, phase margin, lock time and jitter from what the benches measure on those netlists. A SystemVerilog behavioural view of the whole IP (`views/`) runs the real control logic for chip integration, and the logic goes through the stock OpenROAD flow (`flow/`).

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

Every figure comes from the signoff run that CI made on commit eeb940c (`signoff run signoff/pll.toml` inside `.ci/run`, held to two cores, 2026-12-26), at the specification's corners: tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C) and fast (ff, 1.26 V, -40 C), with the startup and powerup benches at both temperature ends of each. The capacitor bank is drawn, and every bench that holds it simulates its extraction in place of its schematic. Extracted bank means ngspice on the transistor netlists with the bank's Magic extraction (capacitance only), and model means the phase-domain model fed with what the model bench measured on those netlists at the corner. The logic rows come from Icarus, and the flow rows from the routed logic's extracted layout at the kit's slow and fast libraries with a 5 % derate.

| Row | Limit | tt | slow | fast | Source and bench |
|---|---|---|---|---|---|
| band_low (GHz) | at most 6.2 | 6.025 | 5.937 | 6.078 | extracted bank, vco |
| band_high (GHz) | at least 6.45 | 6.586 | 6.534 | 6.596 | extracted bank, vco |
| band_overlap (%) | at least 30 | 469 | 379 | 575 | extracted bank, vco |
| tuning_headroom (%) | at least 0.3 | -0.003 | -0.12 | +0.02 | extracted bank, vco (missed) |
| startup, gm margin at -40 / 105 C | at least 2 | 1.84 / 1.85 | 1.62 / 1.65 | 2.09 / 2.06 | extracted bank, startup (missed at tt and slow) |
| device_stress at -40 / 105 C (V) | at most 1.5 | 1.639 / 1.844 | 1.483 / 1.691 | 1.795 / 1.953 | extracted bank, startup (missed except at slow and -40 C) |
| swing_hold at -40 / 105 C | at least 1.5 | 2.28 / 3.73 | 1.75 / 2.77 | 3.21 / 7.87 | extracted bank, startup |
| bandwidth_min (MHz) | at least 2 | 2.46 | 2.00 | 2.50 | model, tuning curves at tail code 31 |
| bandwidth_max (MHz) | at most 5 | 4.22 | 3.94 | 4.30 | model, tuning curves at tail code 31 |
| phase_margin (deg) | at least 50 | 55.5 | 54.0 | 57.4 | model, tuning curves at tail code 31 |
| jitter (ps) | at most 1.5 (stretch 1.1) | | 0.980 | | model, jitter bench |
| lock_time (us) | at most 10 | 8.06 | 8.55 | 7.64 | model |
| amplitude_model (%) | at most 15 (stretch) | 18.8 | 14.9 | 21.7 | model against extracted bank (stretch missed at tt and fast) |
| spur, worst of 0.3, 0.6, 0.9 V (dBc) | at most -42 | -89.4 | -90.2 | -88.9 | schematic pump, pfdcp |
| phase_error, worst of 0.3, 0.6, 0.9 V (ps) | -25 to 25 | +1.92 | +4.41 | +3.46 | schematic pump, pfdcp |
| phase_error_mismatch, mean and 3 sigma of 20 samples, worst of 0.3, 0.6, 0.9 V (ps) | -25 to 25 | -10.1 to +14.1 (0.9 V) | -8.7 to +21.5 (0.6 V) | -4.2 to +12.5 (0.3 V) | schematic pump, pfdcp |
| reset_hold, replica node within 50 mV of vctrl after vdd reaches 1.14 V, at -40 / 105 C (us) | at most 80, the least rst_n hold | 35.9 / 30.8 | 51.9 / 45.1 | 24.2 / 20.6 | schematic pump, powerup |
| mode_switch | at least 0.75 | 0 | 0 | 0 | extracted bank, outclk driven at the hold and start-up swings, worse of the two (missed) |
| output_swing_div1, least differential peak to peak in /1 (V) | at least 0.8 | 0.638 | 0.478 | 0.675 | extracted bank, outclk driven at the hold and start-up swings, worse of the two (missed) |
| output_swing_div2, the same in /2 (V) | at least 0.8 | 0.886 | 0.810 | 0.833 | extracted bank, outclk driven at the hold and start-up swings, worse of the two |
| output_swing_div4, the same in /4 (V) | at least 0.8 | 0.982 | 0.983 | 0.897 | extracted bank, outclk driven at the hold and start-up swings, worse of the two |
| lock_typical: whole transistor deck for 0.24 us at tt | locked | 1 | | | extracted bank, loop |
| lock: settling run with fitted oscillator and dividers, then ten transistor cycles | locked | 1 (whole deck) | 1 | 1 | extracted bank, loop |
| model_agreement (%) | at most 20 | 12.0 | 10.6 | 12.8 | extracted bank against model, loop |
| power (mW) | at most 36 (stretch 24) | 20.9 | | | extracted bank, loop, whole deck at tail code 20 |
| logic_failures, logic_cases, logic_reset | 0, at least 6, 0 | 0, 34, 0 | | | Icarus, logic |
| flow_setup, worst of the slow and fast libraries (ns) | at least 0 | 6.43 | | | extracted layout of the routed logic, flow |
| flow_hold, worst of the slow and fast libraries (ns) | at least 0 | 0.110 | | | extracted layout of the routed logic, flow |
| flow_violations | 0 | 0 | | | routed logic, flow |
| logic_power (mW) | at most 2 (stretch) | 2.34 | | | extracted layout of the routed logic, flow (stretch missed) |
| ip_power_mw, power plus logic_power (mW) | at most 36 | 23.2 | | | loop and flow |

The bandwidth and phase margin rows are read at tail code 31, the start-up code, because the model bench measures its tuning curves there. The loop runs at the code that the amplitude calibration picks (20 at tt and 19 at slow and fast), where the oscillator's gain is higher. A copy of the model bench with its tuning curves at that code, run outside CI on commit 70fda53, read bandwidth_min 2.81, 2.06 and 2.92 MHz, bandwidth_max 5.07, 4.79 and 5.56 MHz and phase_margin 51.8, 49.2 and 53.2 deg at tt, slow and fast, so bandwidth_max at tt and fast and phase_margin at slow would be missed there. That miss stands in `signoff/pending` as bandwidth_calibrated_code, until the varactor's gain holds its allocation and the pump current is centred on it.

The whole deck at tt starts from the band and control voltage that the oscillator bench finds for 6.4 GHz at the tail code of the amplitude calibration (band 4, code 20), with the filter charged, C1 started 2.54 mV below its lock voltage so that the start holds no part of the loop's slow mode, and the reference leading by 50 ps. In the CI run of commit eeb940c, over the last 20 reference cycles the phase error is 20.1 ps (worst 23.5 ps) and the frequency error 57 ppm, against the lock criterion of 50 ps and 200 ppm. The model, run from the same state, reads -0.4 ps there, and the run departs from it by 22.4 ps at most, because the free run's oscillator still drifts (`doc/failures.md`, Closed loop). The loop bench at tt took 1782 s of CPU in that run, 1526 s of it in the whole deck.

Rows that are missed are listed in `signoff/pending` with their best figure and cause, together with every part of the specification not yet built. `doc/datasheet.md` gives the ports, the drawn bank and the rest of the figures, and `doc/failures.md` the design failures met on the way.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Magic, netgen and KLayout for the drawn bank, Icarus Verilog, Verilator and Yosys with read_slang for the logic, OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform for the logic's flow, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, and SIGNOFF FAIL that something failed that is not.

The main job, the closed loop on transistors at the typical corner followed by the loop model at the gain, pump current and filter that the loop bench measured:

    make loop

The tests: the unit tests, then the drawn bank (`make layout`, then `signoff run signoff/vco_bank.toml`), then `signoff run signoff/pll.toml` whole, then the open items:

    make test

Both targets install the Python packages first. `.ci/run` runs `make test` with an empty HOME and prints its wall time and the CPU time of everything it started.

CI was run on commit eeb940c in a clean clone with an empty HOME, held to two cores (`taskset -c 0,1 bash .ci/run`), with only light documentation work beside it on the machine's other cores. It passed 1104 unit tests, the drawn bank's run ended SIGNOFF PASS, and `signoff run signoff/pll.toml` ended SIGNOFF OPEN: its spec check was open only on rows of the pending list (25 of 30 items passed, 8185 s of wall time), its goal passed and its three faults were caught (1407 s). `.ci/run` exited 0 and printed a wall time of 9652 s (160.9 minutes) and 17557 s of user and 132 s of system CPU. That is over the 110 minutes of wall time that CI allows on two cores, and over CI's own 120 minutes, so the run is not green on two cores.

After `make test`, `.ci/run` prints the CPU time by bench with `scripts/cpu_report.py`, summed from the `bench_cpu_s` figure that every command bench prints last, against the allocation of the architecture (Benches) in two-core CPU minutes for the three corners: 150 for the spec check, 15 for the filter fault's rerun and 2 for each other fault. In the run of commit eeb940c, with the run of commit 577b6ff beside it:

| Bench | Runs | CPU (min) | Commit 577b6ff (min) | Allocation (min) |
|---|---|---|---|---|
| loop | 3 | 55.3 | 60.7 | 50 (over) |
| pfdcp mismatch samples | 180 | 52.5 | 16.9 (60 runs) | 12 (over) |
| vco | 3 | 41.5 | 38.9 | 26 (over) |
| outclk | 3 | 37.8 | 46.9 | 12 (over) |
| model | 3 | 26.3 | 23.0 | 15 (over) |
| fault filter_c2 (model bench) | 3 | 23.2 | 21.0 | 15 (over) |
| pfdcp | 9 | 17.5 | 17.2 | 12 (over) |
| startup | 6 | 17.2 | 15.7 | 10 (over) |
| jitter | 1 | 14.7 | 13.5 | 8 (over) |
| fault replica_off (pfdcp bench) | 9 | 1.7 | 1.6 | 2 |
| logic bench, its fault, the flow and the powerup bench | 9 | 5.1 | 5.7 | 5 for the bench and the flow, shared with the behavioural view and the unit tests, and 2 for the fault |
| all benches | | 293.0 | 261.1 | 150 for the spec check, 267.9 of this run (over) |

The spec check took 267.9 CPU minutes against its 150, and the filter fault's rerun 23.2 against its 15. Since the run of commit 577b6ff the phase_error_mismatch row draws its 20 samples at tt, slow and fast, 180 runs where there were 60, which added about 36 CPU minutes; the samples measure only their row, and none was cut. The miss is listed in `signoff/pending` as cpu_budget.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the coil model and pll_analog, which instantiates the blocks |
| rtl/, tb/ | pll_ctrl, one module a file, and its self-checking testbench around a behavioural model of the analog side |
| flow/ | the OpenROAD flow's configuration, constraints and script for pll_ctrl (`make flow`) |
| views/ | the behavioural view of the whole IP and its testbench (`make behav`) |
| scripts/ | the command benches (vco, startup, pfdcp, outclk, loop, model, jitter, logic, flow), the oscillator runs they share, the ngspice runner, the measurement code, the crossings runs and the plots |
| bench/ | plain ngspice decks used while designing the blocks, and the fitted oscillator and dividers of the loop bench |
| model/ | the phase-domain loop model, its acquisition and noise |
| tests/ | pytest, with cases/ for inputs the project writes |
| layout/ | the Magic script that draws the capacitor bank; `make layout` writes vco_bank.mag beside it, which is not committed |
| signoff/ | pll.limits.toml and vco_bank.limits.toml (the locked copies), pll.toml, vco_bank.toml, the crossings' corners and configurations, the planted faults and pending |
| doc/ | the datasheet, design_review.rst, failures.md, model.md, crossings.md (generated by `make crossings`) and the plots |
