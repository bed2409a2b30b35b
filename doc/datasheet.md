# Clock generator datasheet

The clock generator is an integer-N charge-pump PLL on IHP SG13G2 sg13_lv devices. It multiplies a 195 to 200 MHz reference by 32 to 6.24 to 6.40 GHz and delivers it divided by 1, 2 or 4 as a differential CML clock. Every analog block is a transistor netlist. The control logic pll_ctrl (rtl/) sets the band and tail codes, the hold line and the pump enable after reset; in the transistor runs below these lines are set by the testbench to the values that the logic would give.

## Operation

The reference enters the detector through its input buffer. A TSPC phase-frequency detector with a delay in its reset path drives a current-steering charge pump of 125 uA. Its amplifier compares the idle branch's replica node with vctrl and servoes the source gate, so the source equals the sink with the replica node at vctrl and the amplifier carries no static current. A 4 pF capacitor holds the replica node through a lone up or down pulse, when only the idle side reaches it. The servo crosses over at 0.4 to 0.8 MHz, well below the loop's 2 to 4.4 MHz, so the source current does not follow vctrl while the loop settles (a trial ac run of the pump alone with the servo broken at the source gate, typical corner, schematic; it is not one of the benches). The pump current comes from a fraction of vdd across an rppd resistor, so Icp R1 follows the filter resistor's own corner. A third-order passive filter of rppd and cap_cmim (R1 16 kohm, C1 33.5 pF, C2 0.84 pF, R3 5 kohm, C3 0.5 pF) turns the pump charge into vtune.

The oscillator is a differential Colpitts. Two gate-driven NMOS cores (400 um at l = 0.25 um) share one tank made of a 1.48 nH centre-tapped coil model with a Q of 11 at 6.4 GHz, a bank of 15 equal thermometer units (code 0 is the fastest band) and a three-segment MOS varactor whose segments are biased at staggered levels. A 5-bit tail DAC of 125 uA units sets the core current, about 3.9 mA a core at code 31, and the amplitude calibration trims it to the least code that keeps amp_ok high plus a margin of two codes. A CML divide-by-two and a TSPC divide-by-16 return the 200 MHz feedback clock, and a further divide-by-two gives fb_half for the band search. The reference divided by two is the logic clock.

The post-divider takes div_sel only on a toggle of div_req, after its own two-flop synchroniser, and returns to /1 while rst_n is low. The CML driver drives 150 fF per side.

Holding cp_en low holds both detector flops in reset, so both pump currents flow in the idle branch and the loop is open. The pump's currents never stop, which keeps its mirrors settled, and enabling the pump leaves vctrl undisturbed.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | input | 195 to 200 MHz CMOS reference |
| band0 to band14 | input | thermometer band code, band k high adds unit k |
| tail0 to tail4 | input | oscillator tail current code, binary, tail4 the MSB |
| hold | input | high connects vctrl to vhold |
| cp_en | input | low holds the detector in reset |
| div_sel0, div_sel1 | input | post-divider select: 00 for /1, 01 for /2, 10 for /4 |
| div_req | input | a toggle captures div_sel |
| rst_n | input | low returns the post-divider to /1 |
| clk_out_p, clk_out_n | output | CML clock into 150 fF per side |
| fb_half | output | feedback clock divided by two, for the band search |
| clk_logic | output | reference divided by two |
| amp_ok | output | high when the tank swing is above the peak detector's target |
| vdd, vss | supply | 1.2 V +-5 % |

## Performance

Every figure below was printed by the benches in the signoff run that CI made on commit fef941f (`signoff run signoff/pll.toml` inside `.ci/run`, held to two cores, 2026-12-24). Schematic means ngspice on the transistor netlists with the kit's junction areas and estimated wire loads. Model means the phase-domain model fed with what the model bench measured on those netlists at the corner. These figures predate the drawn bank, so every one of them comes from the bank's schematic, and none from an extracted layout. The README (Results) gives the figures of the CI run of commit 73b7374, in which every bench that holds the bank simulates its extraction. The bandwidth and phase margin rows are read at tail code 31, while the loop runs at the calibrated code (19 with the drawn bank), where a copy of the model bench run outside CI misses bandwidth_max at tt and fast and phase_margin at slow (`signoff/pending`, bandwidth_calibrated_code). The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C) and fast (ff, 1.26 V, -40 C), each run at its own temperature unless a temperature is given.

| Parameter | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| lowest band at 0.3 V (GHz) | 5.799 | 5.696 | 5.879 | at most 6.2 | schematic, vco bench |
| highest band at 0.9 V (GHz) | 6.536 | 6.485 | 6.555 | at least 6.45 | schematic, vco bench |
| least overlap of adjacent bands (% of a step) | 264 | 201 | 327 | at least 30 | schematic, vco bench |
| least fine range of a band (%) | 2.10 | 1.92 | 2.20 | | schematic, vco bench |
| oscillator gain at the 6.4 GHz band, mid window (MHz/V) | 325 | 308 | 314 | | schematic, vco bench |
| gain departure over the window (%) | 24.5 | 39.1 | 27.3 | | schematic, vco bench |
| fixed-code drift, -40 to 105 C and 1.14 to 1.26 V (%) | 0.29 | 0.37 | 0.14 | | schematic, vco bench |
| tuning headroom (% of the carrier) | -0.10 | -0.20 | -0.06 | at least 0.3 | schematic, vco bench (missed) |
| start-up gm margin at -40 / 105 C | 1.71 / 1.70 | 1.48 / 1.50 | 1.96 / 1.91 | at least 2 | schematic, startup bench (missed) |
| swing hold at -40 / 105 C | 1.99 / 3.51 | 1.97 / 2.64 | 1.86 / 4.88 | at least 1.5 | schematic, startup bench |
| least closed-loop bandwidth (MHz) | 2.50 | 2.06 | 2.58 | at least 2 | model |
| greatest closed-loop bandwidth (MHz) | 4.19 | 3.76 | 4.35 | at most 5 | model |
| least phase margin (deg) | 55.7 | 54.6 | 57.2 | at least 50 | model |
| lock time from reset release (us) | 8.09 | 8.63 | 7.65 | at most 10 | model |
| rms jitter, 10 kHz to 100 MHz (ps) | | 0.52 | | at most 1.5 (1.1 stretch) | model |
| static phase error, worst of 0.3, 0.6 and 0.9 V (ps) | -2.30 | +5.50 | -4.90 | -25 to 25 | schematic, pfdcp bench |
| reference spur, worst of 0.3, 0.6 and 0.9 V (dBc) | -89.0 | -90.1 | -88.1 | at most -42 | schematic, pfdcp bench |
| up and down pump currents over the window (uA) | 113 to 127, 116 to 124 | 100 to 109, 99 to 107 | 126 to 147, 136 to 146 | | schematic, model bench |
| detector reset overlap (ps) | 204 | 284 | 151 | | schematic, model bench |
| shortest output pulse across mode changes (share of the half period) | 0.438 | 0.368 | 0.451 | at least 0.75 | schematic, outclk bench (missed) |
| class-C amplitude against the transient (%) | 19.9 | 15.2 | 22.5 | at most 15 (stretch) | model against schematic |

The static phase error over 20 mismatch samples at tt, as the mean plus and minus three sigma, is -22.4 to +24.1 ps at 0.3 V, -15.4 to +15.3 ps at 0.6 V and -19.9 to +16.8 ps at 0.9 V, against +-25 ps (schematic, pfdcp bench). With the same pump and the earlier bias, before the hold tap was added, a single run of the bench read -15.9 to +20.5 ps at 0.3 V. The margin at 0.3 V is now under 1 ps.

The jitter at the slow corner comes from the oscillator (0.43 ps), the pump (0.21 ps), the detector (0.12 ps), the dividers (0.12 ps), R1 (0.10 ps), R3 (0.06 ps) and the reference buffer (0.02 ps), added as powers (model, with the oscillator's sensitivity from an injection transient and the device noise from .noise). `plots/phase_noise_slow.png` gives the output phase noise by source.

### Tank loss

The startup bench drives the tank with a small AC current at the start-up bias and reads the real power that each group of elements draws through its own zero-volt probe, as a parallel conductance across the tank. The table gives the differential parallel loss at the slow corner and -40 C, at band 15 (5.73 GHz) and at 6.4 GHz, with 0.3 V on the varactor and tail code 31.

| Element | Band 15 (mS) | 6.4 GHz (mS) |
|---|---|---|
| coil | 1.887 | 1.515 |
| cores | 0.439 | 0.448 |
| varactor | 0.349 | 0.424 |
| bank | 0.117 | 0.146 |
| divider inputs | 0.039 | 0.045 |
| peak detector | 0.0003 | 0.0004 |
| total | 2.831 | |

The cores give a gm of 41.9 mS against a critical gm of 28.3 mS there, a margin of 1.48, and their negative conductance is 1.27 times the tank's loss. From a tenth of the usual kick the differential swing grows to 0.20 V at 2 ns and 0.44 V at 5 ns, and holds 0.43 V at 12 ns.

### Divider sensitivity

div2_cml must divide the tank swing that the tail code calibrated at the other temperature end leaves in band 15. The least swing is the differential peak at the divider's input (schematic, startup bench).

| Corner and temperature | Least swing (V) | Tank swing at the other end's code (V) | Code |
|---|---|---|---|
| slow, -40 C | 0.114 | 0.225 | 20 |
| slow, 105 C | 0.278 | 0.733 | 30 |
| tt, -40 C | 0.143 | 0.283 | 17 |
| tt, 105 C | 0.223 | 0.782 | 24 |
| fast, -40 C | 0.178 | 0.331 | 14 |
| fast, 105 C | 0.178 | 0.869 | 20 |

At the slow corner the divider needs 0.114, 0.221 and 0.539 V at 5.8, 6.8 and 7.5 GHz at -40 C, and 0.278, 0.223 and 0.346 V at 105 C. 7.5 GHz is more than 1.1 times the highest band frequency of any corner (6.555 GHz at fast).

## Plots

`plots/tuning_tt.png` shows the 16 bands over the control window at the typical corner (schematic), `plots/lock_tt.png` the phase error and vctrl of the closed loop on transistors at the typical corner (schematic), and `plots/phase_noise_slow.png` the output phase noise by source at the slow corner (model). They are generated by `scripts/plots.py` and `scripts/plot_noise.py`, as their usage lines give, from the files that the vco, loop and model benches left in their run folders in the signoff run that CI made on commit fef941f.

## Capacitor bank layout

The bank is the drawn block. `layout/vco_bank.tcl` places the kit's own Magic generators (cap_cmim, sg13_lv_nmos, sg13_lv_pmos and rppd) and draws the wiring, and `make layout` writes `layout/vco_bank.mag` from it. The unit count, the capacitor side and the switch width are set at the top of the script.

The 15 units are stacked in rows 4.31 um apart, the Metal5 bottom plates 0.25 um apart. In each row the tankp capacitor sits left of the switch and the tankn capacitor right of it, and the row is point-symmetric about the switch except for the code line, which enters from the left. The switch is two sg13_lv_nmos of two 2 um fingers each, one with its outer strips on a and one with them on b, so that both plates carry 2.12 um2 of junction, as the schematic now states. Each strip has one contact at its centre, and its metal reaches only towards its own side, so the a and b strips face each other across a gate over the contact alone. The bottom plates reach the switch through a via stack under their inner edge, on the head of the off-bias resistor. The tank strips are TopMetal1 over the capacitors' top-plate contacts, which cover the outer two thirds of each capacitor, 1.65 um wide and 8.1 um apart edge to edge. The resistors run 100 um outward from the plates on either side, and their far ends share each row's off line, which runs on Metal2 under the plates and crosses the switch on Metal4. The inverters sit at the left end beside the vdd and vss rails, and taps run beside every switch. `plots/vco_bank.png` shows the drawn bank, rendered by `scripts/plot_layout.py` (`make plot-layout`) from the GDS that Magic writes.

| Pin | Layer | Place |
|---|---|---|
| tankp, tankn | TopMetal1 | top end of the left and right tank strips |
| band0 to band14 | Metal2 | left edge, one per row, band0 at the bottom |
| vdd, vss | Metal1 | bottom of the n-well rail and of the tap rail at the left end |

The table gives the figures of the sign-off run `signoff run signoff/vco_bank.toml` on commit df9c138, which ended SIGNOFF PASS in 8 s of wall time and 17 s of CPU (15 s user and 2 s system), its planted fault caught. Extracted means ngspice on the bank's Magic extraction (capacitance only) from the bank bench (`bench/bank.sp`), and schematic means the same bench with `--schematic`. Capacitances are differential, so each side carries twice the figure.

| Item | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | | | 0 | layout |
| LVS, Magic and netgen | match | | | match | layout |
| area (um2) | 14142 (214.4 by 66.0 um) | | | | layout |
| wiring capacitance (fF) | 862 | | | | extracted |
| loss with every unit on, 6.4 GHz (mS) | 0.084 | 0.133 | 0.058 | at most 0.2 | extracted |
| loss with every unit on, 6.4 GHz (mS) | 0.081 | 0.129 | 0.056 | | schematic |
| capacitance with every unit on (fF) | 99.6 | 108.7 | 90.4 | | extracted |
| capacitance with every unit on (fF) | 95.4 | 104.5 | 86.2 | | schematic |
| capacitance with every unit off (fF) | 49.7 | 52.2 | 47.2 | | extracted |
| capacitance with every unit off (fF) | 42.1 | 44.2 | 39.9 | | schematic |
| band step (fF) | 3.32 | 3.77 | 2.89 | | extracted |
| band step (fF) | 3.55 | 4.02 | 3.09 | | schematic |

With every unit off the extraction adds 7.6, 8.0 and 7.3 fF of differential capacitance at tt, slow and fast, or 15.3, 15.9 and 14.5 fF a side. Leaving groups of the extracted capacitors out of trial copies of the tt run shows where the 7.6 fF comes from: 2.9 fF on the tank strips, most of it to the substrate, 1.6 fF between a and b in the switch, 1.5 fF from the plates and the switch wiring to vss, 0.8 fF to the code line and 0.5 fF to the off line. Magic counts the side coupling of two wires only within 8 um, so it counts none between the tank strips. The code line couples 0.43 fF to a and 0.30 fF to b in each unit (extraction of a single row), which puts an estimated 0.6 fF more on tankp than on tankn with every unit off.

The oscillator bench at the slow corner, `signoff sim signoff/pll.toml vco --corner slow` with the drawn bank and with `--schematic`, on the drawing of commit 9da108f (unchanged since):

| Figure | Extracted bank | Schematic bank | Limit |
|---|---|---|---|
| band_low (GHz) | 5.937 | 5.963 | at most 6.2 |
| band_high (GHz) | 6.486 | 6.551 | at least 6.45 |
| band_overlap (%) | 428.8 | 402.0 | at least 30 |
| tail code of the run | 19 | 19 | |
| CPU time of the bench (s) | 634.9 | 576.5 | |

## Control logic

pll_ctrl runs the start-up wait (32 cycles of clk_logic), the amplitude calibration at mid band (5 steps of 12 cycles), the four-step band search (8 + 96 cycles a step) and, when the search ends at code 0, a recount of that code, then releases the hold and enables the pump. Lock is judged from a running difference between fb_half edges and logic cycles, and a watchdog on fb_half sets lol when the reference stops. Its ports, registers, sequence and clock-domain crossings are given in `rtl/README.md`, and the phase-domain model that turns the cycle counts into lock time in `doc/model.md`.

## Not yet built

The logic's OpenROAD flow, the behavioural view of the IP and the crossings runs are not built. Rows that are built but not met stand in `signoff/pending` with their figures and causes, together with every part not yet built. The IP's area is not given because its blocks are not placed; the bank's own area is given above.
