# Phase-domain model

The loop model is a linear phase-domain description of the charge-pump loop (model/loop.py) whose parameters are measured on the transistor blocks at each corner by the model bench (scripts/model_bench.py). The bench then evaluates the closed-loop bandwidth and phase margin at every band and control voltage where the loop locks, the lock time from reset release, and the oscillator amplitude from the class-C current expansion. Every figure it prints comes from the model, with block parameters from schematic simulation in ngspice.

## Loop

The open-loop gain is Icp / 2π · F(s) · 2π Kvco / s / N · exp(−s Td). F(s) is the transimpedance of the third-order filter from the pump to vtune, with the varactor's capacitance on vtune added to C3. Td is half a reference period for the detector's sampling plus the measured delay from the reference pin to the up switch. Icp is the mean of the up and down currents at the control voltage. The closed-loop −3 dB bandwidth is found on |N G / (1 + G)| and the phase margin at the open-loop crossover.

A band is counted when its range over the control window (0.3 to 0.9 V) holds some of 6.24 to 6.40 GHz. Its tuning curve is cut into stretches between simulated control voltages, and each stretch whose frequencies meet 6.24 to 6.40 GHz gives a loop with the stretch's slope as Kvco, judged at both ends of its locking part. The three loop figures are the least and greatest bandwidth and the least phase margin over all those loops.

## Block measurements

| Quantity | Run | Notes |
|---|---|---|
| Holding bands | oscillator transients (oscillator.run_points) at 0.3 and 0.9 V, binary search on the code | about eight runs |
| Tuning curves | every holding band at 0.3 and 0.9 V, the band nearest 6.4 GHz at mid window also at 0.45, 0.6 and 0.75 V | other bands take that band's shape scaled to their own ends |
| Shape check | the slowest holding band at 0.6 V | printed as profile_check_pct, the miss as a share of the band's span |
| Up and down currents | the pfdcp bench's detector and pump deck with vctrl held at 0.3, 0.45, 0.6, 0.75 and 0.9 V, the feedback 300 ps late for five cycles and then 300 ps early for five | both currents solved from the charge per cycle and the widths of up and dn; swapped pulses or a current of the wrong sign fail |
| Reset overlap and delay | bias, pfd, cp and lpf with reference and feedback in phase at 195 MHz, 50 ps edges through rppd | last whole cycle |
| Filter values | AC current into vctrl of lpf, 1 kHz to 1 GHz | R1, C1, C2, R3 and C3 fitted to the impedance and to vtune / vctrl, a fit worse than 5 % fails |
| Core gm, current, critical gm and divider | the start-up bench's AC deck at the 6.4 GHz band and tail code 31 | amplitude only |

Every tuning curve is measured at tail code 31, the start-up code. The varactor's capacitance on vtune is measured at the corner with the oscillator running, by a small 800 MHz sine on vtune at 0.3, 0.6 and 0.9 V, and is added to C3. The jitter has a bench of its own (scripts/jitter_bench.py), which signoff runs at the slow corner alone, where the jitter rows are judged. It builds the nominal loop at 6.4 GHz with the model bench's functions, from fewer runs: it walks only the bands that reach 6.4 GHz, leaves out the shape check, and runs the pump and the varactor at the two points of the model bench's grids that hold the control voltage, so the loop is the one that the model bench would build. It then runs the noise estimate of `scripts/noise_sources.py` and prints jitter_ps with its share by source. The oscillator's white noise reaches the phase through its transimpedance, read from sidebands of small currents injected at a core's source node and at the tank in one transient at 200 time steps a cycle, and cross-checked by the impulse sensitivity of charge kicks in the same run. The flicker of the cores and the tail, which moves both sides alike, reaches it through one side's share of the settled pushing, the frequency step of one tail code at the code that the amplitude calibration picks. The jitter bench prints the pushing, the tone and impulse-sensitivity ratios and the step count beside the jitter.

## Lock time

The lock time is the sequencing time of the control logic plus the acquisition time of the loop. The sequencing counts are read from the logic package rtl/pll_ctrl_pkg.sv and timed at the slowest logic clock, 97.5 MHz.

| Step | Cycles |
|---|---|
| start-up wait | START_WAIT_CYCLES |
| amplitude calibration | AMP_STEPS × AMP_SETTLE_CYCLES |
| band search | SEARCH_STEPS × (SEARCH_SETTLE_CYCLES + WINDOW_CYCLES) |
| recount of code 0 | SEARCH_SETTLE_CYCLES + WINDOW_CYCLES |

The recount is always included, because whether the search ends at code 0 depends on the reference and the die. The acquisition is a time-domain run of the loop of least bandwidth at a 195 MHz reference, with a tri-state phase-frequency detector that slips cycles, the measured reset overlap and the measured up and down currents. The filter and the feedback phase are propagated exactly between detector events. The loop starts at the hold voltage with the oscillator fast by the worst search residual, the largest band step S plus the count resolution 1/W, and the acquisition ends at the reference edge after which the phase error stays within 50 ps for at least 200 cycles. The worst of eight starting phases is taken.

## Amplitude

The amplitude follows the class-C current expansion of a square-law core (Doctoral thesis on the analysis and design of CMOS LC and crystal oscillators for communication systems, section 3.1, eq. 3.2 to 3.7, and section 4.3). The bench takes beta as gm² / (2 I0) from the core's operating point, the critical gm from the start-up bench's bilinear fit, and the source over gate ratio k of the C1 C2 divider from the AC run with the cores' gm removed. The gate-source amplitude Vm solves I_wc = gmc Vm and I_avg = I0, and the differential tank amplitude is 2 Vm / (1 − k). It is compared with the swing of the oscillator transient at the same band and control voltage.

## Results

The model bench's figures at each corner are given in the datasheet's results table, with the run that made them.
