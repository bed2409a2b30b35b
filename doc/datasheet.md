# Clock generator datasheet

The clock generator is an integer-N charge-pump PLL on IHP SG13G2 sg13_lv devices. It multiplies a 195 to 200 MHz reference by 32 to 6.24 to 6.40 GHz and delivers it divided by 1, 2 or 4 as a differential CML clock. Every analog block is a transistor netlist. The control logic pll_ctrl (rtl/) sets the band and tail codes, the hold line and the pump enable after reset; in the transistor runs below these lines are set by the testbench to the values that the logic would give.

## Operation

The reference and feedback pins clock the TSPC flops of the phase-frequency detector directly, and a tap off the reference pin buffers it for the reference divider. The detector, with a delay in its reset path, drives a current-steering charge pump of 125 uA. Its amplifier compares the idle branch's replica node with vctrl and servoes the source gate, so the source equals the sink with the replica node at vctrl and the amplifier carries no static current. A 4 pF capacitor holds the replica node through a lone up or down pulse, when only the idle side reaches it. The servo crosses over at 0.4 to 0.8 MHz, well below the loop's 2 to 4.4 MHz, so the source current does not follow vctrl while the loop settles (a trial ac run of the pump alone with the servo broken at the source gate, typical corner, schematic; it is not one of the benches). That run was made before commit dbb2deb enlarged the servo's input pairs and mirror units. The enlarged devices keep the pairs' weak-inversion transconductance and the 1/16 ratio, and the run has not been repeated. The pump current comes from a fraction of vdd across an rppd resistor, so Icp R1 follows the filter resistor's own corner. A third-order passive filter of rppd and cap_cmim (R1 16 kohm, C1 33.5 pF, C2 0.84 pF, R3 5 kohm, C3 0.5 pF) turns the pump charge into vtune.

The oscillator is a differential Colpitts. Two gate-driven NMOS cores (400 um at l = 0.25 um) share one tank made of a 1.48 nH centre-tapped coil model with a Q of 11 at 6.4 GHz, a bank of 15 equal thermometer units (code 0 is the fastest band) and a three-segment MOS varactor whose segments are biased at staggered levels. A 5-bit tail DAC of 125 uA units sets the core current, about 3.9 mA a core at code 31, and the amplitude calibration trims it to the least code that keeps amp_ok high plus a margin of two codes. A CML divide-by-two and a TSPC divide-by-16 return the 200 MHz feedback clock, and a further divide-by-two gives fb_half for the band search. The reference divided by two is the logic clock.

The post-divider takes div_sel only on a toggle of div_req, after its own two-flop synchroniser, and returns to /1 while rst_n is low. The CML driver, an input stage ahead of an output pair with 100 ohm loads, is sized for 0.45 V a side (0.9 V differential peak to peak) into 150 fF per side. At the calibrated tail code the tank swings less, so the /1 output swings less than the table gives.

Holding cp_en low holds both detector flops in reset, so both pump currents flow in the idle branch and the loop is open. The pump's currents never stop, which keeps its mirrors settled, and enabling the pump leaves vctrl undisturbed.

## Ports

The IP's ports are those of the behavioural view (`views/pll_behav.sv`), which places the control logic and the analog macro together.

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | 195 to 200 MHz CMOS reference, with the edge given for ref_in below |
| rst_n | input | asynchronous reset, active low, held low for at least 80 us after vdd reaches 1.14 V |
| reg_req, reg_write, reg_addr[3:0], reg_data[7:0] | input | register access, four-phase handshake from the host clock domain |
| reg_ack, reg_rdata[7:0] | output | acknowledge, and the register's value on a read |
| clk_out_p, clk_out_n | output | CML clock, 6.24 to 6.40 GHz divided by 1, 2 or 4, into 150 fF per side |
| lock, lol, cal_fail | output | lock, sticky loss of lock, calibration failure |
| vdd, vss | supply | 1.2 V +-5 % |

The analog macro pll_analog (`spice/pll_analog.spice`) has these pins, which pll_ctrl drives or reads.

| Pin | Direction | Description |
|---|---|---|
| ref_in | input | 195 to 200 MHz CMOS reference. The phase_error rows are measured with a linear 50 ps edge from 0 V to vdd (40 ps from 10 to 90 %) through 138 ohm of source resistance (rppd, w = 2u, l = 0.8u, at tt) |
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

## Registers

Every access uses a four-phase handshake. The host sets reg_write (high for a write, low for a read), reg_addr and reg_data, raises reg_req, waits for reg_ack, lowers reg_req and waits for reg_ack to fall. reg_write, reg_addr and reg_data must stay unchanged while reg_req is high. On a read, reg_rdata is loaded in the cycle that reg_ack rises and is held until the next read. A write outside the map or to the status register is acknowledged and ignored, and a read outside the map returns 0.

| Address | Register | Bits | Field | Reset |
|---|---|---|---|---|
| 0 | control | 1:0 | div_sel (0 for /1, 1 for /2, 2 for /4, and 3 is taken as /4) | 0 |
| 1 | band | 3:0 | code, reads back the code in use | 8 |
| | | 4 | override | 0 |
| 2 | tail | 4:0 | code, reads back the code in use | 31 |
| | | 5 | override | 0 |
| 3 | search | 0 | window select (0 for W = 96, 1 for W = 128) | 0 |
| | | 3:1 | tail margin in codes | 2 |
| 4 | amplitude | 1:0 | swing target select, not connected on this macro, so a write has no effect | 0 |
| 5 | command | 0 | recal, restarts the sequence from the start-up wait | 0 |
| | | 1 | lol_clear | 0 |
| 6 | status, read only | 0 | lock | 0 |
| | | 1 | lol | 0 |
| | | 2 | cal_fail | 0 |
| | | 3 | amp_ok | 0 |
| | | 5:4 | sequencer state (0 wait, 1 amplitude calibration, 2 band search, 3 run) | 0 |

recal and lol_clear clear themselves and leave every other register alone, so a recal keeps the output mode. The window and the margin are taken once per calibration, at the end of the start-up wait, so a write during a calibration takes effect at the next one. A write to the control register changes div_sel at once and toggles div_req two cycles later, and the post-divider captures div_sel on its own synchronised copy of div_req. An override drives its code to the oscillator at once, and a sequence that starts with an override set skips that calibration step. `rtl/README.md` gives the logic's sequence, lock rules and clock-domain crossings in full.

## Start-up and lock

After vdd reaches 1.14 V, rst_n must be held low for at least 80 us, a margin of 54 % over the 51.9 us that the pump's source servo takes to bring the replica node within 50 mV of vctrl after a 1 us supply ramp from 0 V (schematic, powerup bench at slow and -40 C in the CI run of commit 577b6ff).

After reset the filter is held at vhold, the tail is at full scale and the bank at mid code. The logic waits 32 cycles of clk_logic, calibrates the tail in 60 cycles, searches the band in 4 steps of 8 + W cycles, recounts code 0 when the search ends there, and then releases the hold and enables the pump. Lock is asserted once the count of feedback edges has stayed within one of the logic cycles for four windows of 32 cycles. lol is set by a slip of two counts after lock, or by a stopped reference, and holds until lol_clear. cal_fail is set when no tail code reaches the swing target or when the search ends on a band that can't reach the target.

## Performance

Every figure below was printed by the benches in the signoff run that `.ci/run` made on commit eeb940c, held to two cores (`signoff run signoff/pll.toml`, 2026-12-26). Extracted bank means ngspice on the transistor netlists with the drawn bank's Magic extraction (capacitance only) in place of its schematic, and schematic pump means a bench with no bank in it. Model means the phase-domain model fed with what the model bench measured on those netlists at the corner. The corners are those of the specification: tt (1.2 V, 27 C), slow (ss, 1.14 V, 105 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives), each run at its own temperature unless a temperature is given. The bandwidth and phase margin rows are read at tail code 31, while the loop runs at the calibrated code (20 at tt and 19 at slow and fast), where a copy of the model bench run outside CI misses bandwidth_max at tt and fast and phase_margin at slow (`signoff/pending`, bandwidth_calibrated_code).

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

Further figures of the same run:

| Parameter | tt | slow | fast | Source |
|---|---|---|---|---|
| least fine range of a band (%) | 2.31 | 2.16 | 2.41 | extracted bank, vco bench |
| oscillator gain at the 6.4 GHz band, mid window (MHz/V) | 321 | 313 | 317 | extracted bank, vco bench |
| gain departure over the window (%) | 23.9 | 41.6 | 27.2 | extracted bank, vco bench |
| fixed-code drift, -40 to 105 C and 1.14 to 1.26 V (%) | 0.33 | 0.41 | 0.24 | extracted bank, vco bench |
| up and down pump currents over the window (uA) | 112 to 126, 114 to 123 | 99 to 108, 99 to 106 | 126 to 146, 132 to 144 | schematic, model bench |
| detector reset overlap (ps) | 206 | 288 | 154 | schematic, model bench |

The static phase error over 20 mismatch samples, as the mean plus and minus three sigma at 0.3, 0.6 and 0.9 V, is -8.3 to +13.6, -6.8 to +13.1 and -10.1 to +14.1 ps at tt, -15.6 to +14.2, -8.7 to +21.5 and -14.9 to +19.3 ps at slow, and -4.2 to +12.5, -6.4 to +7.7 and -7.9 to +10.5 ps at fast, against +-25 ps (schematic pump, pfdcp bench, the CI run of commit eeb940c). The sigma is 2.4 to 5.7 ps, the largest at slow, where the detector's stages are slowest; the flops take the pins' edges with no buffer between, because each buffer stage added its own spread. The pfdcp bench drives fb through a copy of div_tspc's output stage into the 10 fF fb wire, as pll_analog does, and the reference as the ref_in row states.

The jitter bench reads the jitter at the slow corner alone, with its own runs of the loop at 6.4 GHz and of every noise source. In the CI run of commit eeb940c it read 0.980 ps in 882 s of CPU. The jitter comes from the oscillator (0.93 ps), the pump (0.23 ps), the detector (0.12 ps), the dividers (0.11 ps), R1 (0.11 ps) and R3 (0.07 ps), added as powers (model). The detector has no input buffer in its path, so the budget holds no reference buffer term. The oscillator's white noise is taken through its transimpedance from an injection transient at 200 steps a cycle, and its flicker through the settled pushing at the calibrated tail code (32.5 MHz/mA at slow, code 19). The impulse sensitivity of the kicks in the same run gives 1.64 ps for the oscillator, and the free-running phase noise at 1 MHz offset is -88.5 dBc/Hz. ngspice's devices are silent in a transient, so these figures are estimates from simulated sensitivities and the device noise that .noise gives, not from a noisy run. `plots/phase_noise_slow.png` gives the output phase noise by source.

### Output path

The outclk bench drives postdiv and outbuf from a differential 6.4 GHz sine through an rppd resistor on each side, with div2_cml, peakdet and the tank wires on the driven nodes and 150 fF on each output. Each resistor is half the peak of the real part of the tank's impedance, taken with the cores off and the tank's loads removed. The sine takes its swing and common mode from short oscillator runs at the corner, and a short run at each swing sets the source amplitude so that the loaded nodes swing as the tank did. The start-up swing is the tank's at tail code 31 in the 6.4 GHz band. The hold swing is the least that band 15 at 0.3 V keeps at the code that the amplitude calibration picks at either temperature end, and it is applied at 6.4 GHz.

Each swing runs four rounds of the seven changes and a reset. The requests of each round fall 1.25 tank periods later than those of the round before, so they step over the tank period in quarters. A pulse counts at its width over the faster mode's half period, and at zero when its swing (its peak less the opposite peak before it) is under 0.8 V. The rows read the worse of the two swings. The figures below come from the extracted bank and the outclk bench in the CI run of commit 577b6ff.

| Figure | tt | slow | fast |
|---|---|---|---|
| tank swing at tail code 31, differential peak (V) | 1.046 | 1.074 | 1.087 |
| hold swing, differential peak (V), and its tail code | 0.424 (17) | 0.463 (19) | 0.367 (14) |
| tank common mode at tail code 31 (V) | 0.961 | 0.914 | 1.007 |
| tank resistance, differential (ohm) | 523 | 545 | 515 |
| output swing in /1, /2 and /4 at the start-up swing (V) | 0.840, 0.920, 0.982 | 0.742, 0.874, 0.991 | 0.845, 0.868, 0.905 |
| output swing in /1, /2 and /4 at the hold swing (V) | 0.638, 0.886, 0.985 | 0.478, 0.810, 0.983 | 0.675, 0.833, 0.897 |
| shortest pulse by width alone, start-up and hold swing | 0.265, 0.227 | 0.872, 0.905 | 0.141, 0.365 |
| least pulse swing during the changes, start-up and hold swing (V) | 0.231, 0.236 | 0.583, 0.394 | 0.296, 0.309 |

At slow the code calibrated at 105 C leaves 0.463 V, less than the 0.773 V of the code calibrated at -40 C (`signoff sim` of commit e5fab76), so both ends are calibrated at every corner. The crossings run of the source-driven bench is in the Crossings section.

### Tank loss

The startup bench drives the tank with a small AC current at the start-up bias and reads the real power that each group of elements draws through its own zero-volt probe, as a parallel conductance across the tank. The table gives the differential parallel loss at the slow corner and -40 C, at band 15 (5.964 GHz) and at 6.4 GHz, with 0.3 V on the varactor and tail code 31, from `signoff sim signoff/pll.toml startup --corner slow` on commit 51e700c (extracted bank).

| Element | Band 15 (mS) | 6.4 GHz (mS) |
|---|---|---|
| coil | 1.742 | 1.515 |
| cores | 0.442 | 0.448 |
| varactor | 0.375 | 0.424 |
| bank | 0.092 | 0.106 |
| divider inputs | 0.045 | 0.049 |
| peak detector | 0.0003 | 0.0004 |
| total | 2.697 | 2.543 |

The cores give a gm of 41.9 mS against a critical gm of 25.8 mS there, the startup row's margin at slow and -40 C, and their negative conductance is 1.37 times the tank's loss. From a tenth of the usual kick the differential swing grows to 0.31 V at 2 ns and 0.50 V at 5 ns, and holds 0.48 V at 12 ns.

### Divider sensitivity

div2_cml must divide the tank swing that the tail code calibrated at the other temperature end leaves in band 15. The least swing is the differential peak at the divider's input. The code is the one that the amplitude calibration picks at mid band and mid window at the other end, and it falls as the temperature rises, so it differs from the code at which the loop runs at the corner's own temperature (19). The table comes from `signoff sim signoff/pll.toml startup` on commit 51e700c, one corner a run (extracted bank).

| Corner and temperature | Least swing (V) | Tank swing at the other end's code (V) | Code |
|---|---|---|---|
| slow, -40 C | 0.143 | 0.250 | 19 |
| slow, 105 C | 0.278 | 0.772 | 28 |
| tt, -40 C | 0.143 | 0.297 | 16 |
| tt, 105 C | 0.223 | 0.831 | 23 |
| fast, -40 C | 0.114 | 0.367 | 14 |
| fast, 105 C | 0.114 | 0.900 | 19 |

At the slow corner the divider needs 0.143, 0.221 and 0.674 V at 5.8, 6.8 and 7.5 GHz at -40 C, and 0.278, 0.223 and 0.346 V at 105 C. 7.5 GHz is more than 1.1 times band_high at every corner.

### Device stress

The startup bench runs the oscillator from the usual kick at tail code 31 in band 0, where the swing is largest, once with 0.3 V and once with 0.9 V on the varactor. It takes the largest voltage between any two terminals of every sg13_lv transistor in the deck (cores, tail, varactor, bank switches, divider inputs, post-divider, peak detector and bias) over 2.0 to 2.5 ns, once the swing has stopped growing. The kit allows 1.5 V. The table comes from the CI run of commit 577b6ff (extracted bank).

| Corner and temperature | Worst at 0.3 V (V) | Worst at 0.9 V (V) | Peak detector and post-divider (V) | Bank (V) | div2_cml (V) |
|---|---|---|---|---|---|
| slow, -40 C | 1.409 | 1.483 | 1.271 | 1.350 | 1.265 |
| slow, 105 C | 1.602 | 1.691 | 1.513 | 1.492 | 1.299 |
| tt, -40 C | 1.548 | 1.639 | 1.442 | 1.474 | 1.296 |
| tt, 105 C | 1.761 | 1.844 | 1.689 | 1.616 | 1.378 |
| fast, -40 C | 1.704 | 1.795 | 1.628 | 1.601 | 1.354 |
| fast, 105 C | 1.891 | 1.953 | 1.820 | 1.712 | 1.419 |

At every corner the worst device is the first varactor segment (xvco.xvn0), between gate and bulk at 0.9 V, and the 0.3 V figures come from the oscillator block as well, because every other block stays under them. The segment's gate is biased at vdd through its rppd and carries the tank's swing through its dc block, while its bulk is at vss. The last three columns give the worst device of each other block over both ends. In the peak detector and the post-divider these are the NMOS with their gates on the tank (gate to bulk in the detector, gate to source in the post-divider), in the bank a switch between its off plate and its gate, and in div2_cml a clock device or the output inverter's NMOS. The bias block reaches vdd and no more.

After the window the varactor gates' bias drifts through their dc blocks over some 20 ns, and the figures with it. At fast and -40 C with 0.9 V the worst device read 1.819 V over 2.0 to 2.5 ns and 1.783 V over 5.5 to 6.0 ns, and band 15 read 1.755 V against band 0's 1.819 V over 2.0 to 2.5 ns (trial decks outside signoff on the netlists of commit 0ebcdb4 with the extracted bank). The row is missed at every corner but slow and -40 C, and it is not mended yet.

## Plots

| Plot | Shows | Source |
|---|---|---|
| `plots/tuning_tt.png` | the 16 bands over the control window at the typical corner and the calibrated tail code | extracted bank, vco bench |
| `plots/lock_tt.png` | phase error and vctrl of the whole transistor deck locking at the typical corner | extracted bank, loop bench |
| `plots/phase_noise_slow.png` | output phase noise by source at the slow corner | model, jitter bench |
| `plots/vco_bank.png` | the drawn capacitor bank | layout, `make plot-layout` |

`scripts/plots.py` and `scripts/plot_noise.py` generate the first three, as their usage lines give, from the files that the vco, loop and jitter benches left in their run folders in the signoff run that CI made on commit eeb940c.

## Capacitor bank layout

The bank is the drawn block. `layout/vco_bank.tcl` places the kit's own Magic generators (cap_cmim, sg13_lv_nmos, sg13_lv_pmos and rppd) and draws the wiring, and `make layout` writes `layout/vco_bank.mag` from it. The unit count, the capacitor side and the switch width are set at the top of the script.

The 15 units are stacked in rows 4.31 um apart, the Metal5 bottom plates 0.25 um apart. In each row the tankp capacitor sits left of the switch and the tankn capacitor right of it, and the row is point-symmetric about the switch except for the code line, which enters from the left. The switch is two sg13_lv_nmos of two 2 um fingers each, one with its outer strips on a and one with them on b, so that both plates carry 2.12 um2 of junction, as the schematic now states. Each strip has one contact at its centre, and its metal reaches only towards its own side, so the a and b strips face each other across a gate over the contact alone. The bottom plates reach the switch through a via stack under their inner edge, on the head of the off-bias resistor. The tank strips are TopMetal1 over the capacitors' top-plate contacts, which cover the outer two thirds of each capacitor, 1.65 um wide and 8.1 um apart edge to edge. The 40 um off-bias resistors run outward from the plates on either side, and their far ends share each row's off line, which runs on Metal2 under the plates and crosses the switch on Metal4. The inverters sit at the left end beside the vdd and vss rails, and taps run beside every switch. `plots/vco_bank.png` shows the drawn bank, rendered by `scripts/plot_layout.py` (`make plot-layout`) from the GDS that Magic writes.

| Pin | Layer | Place |
|---|---|---|
| tankp, tankn | TopMetal1 | top end of the left and right tank strips |
| band0 to band14 | Metal2 | left edge, one per row, band0 at the bottom |
| vdd, vss | Metal1 | bottom of the n-well rail and of the tap rail at the left end |

The table gives the figures of the sign-off run `signoff run signoff/vco_bank.toml` on commit 9767b5a, which ended SIGNOFF PASS in 25 s of wall time, its planted fault caught, and of the bank bench in `signoff sim signoff/vco_bank.toml bank` on the same commit. Extracted means ngspice on the bank's Magic extraction (capacitance only) from the bank bench (`bench/bank.sp`), and schematic means the same bench with `--schematic`. Capacitances are differential, so each side carries twice the figure.

| Item | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| DRC, the kit's KLayout deck | 0 errors | | | 0 | layout |
| LVS, Magic and netgen | match | | | match | layout |
| area (um2) | 6228 (94.4 by 66.0 um) | | | | layout |
| wiring capacitance (fF) | 437 | | | | extracted |
| loss with every unit on, 6.4 GHz (mS) | 0.084 | 0.133 | 0.058 | at most 0.2 | extracted |
| loss with every unit on, 6.4 GHz (mS) | 0.081 | 0.129 | 0.055 | | schematic |
| loss with every unit off, 6.4 GHz (mS) | 0.124 | 0.118 | 0.129 | | extracted |
| capacitance with every unit on (fF) | 99.6 | 108.7 | 90.4 | | extracted |
| capacitance with every unit on (fF) | 95.4 | 104.5 | 86.2 | | schematic |
| capacitance with every unit off (fF) | 43.5 | 45.5 | 41.5 | | extracted |
| capacitance with every unit off (fF) | 34.7 | 36.3 | 33.0 | | schematic |
| band step (fF) | 3.74 | 4.21 | 3.27 | | extracted |
| band step (fF) | 4.05 | 4.55 | 3.55 | | schematic |

With every unit off the extraction adds 8.8, 9.2 and 8.4 fF of differential capacitance at tt, slow and fast, or 17.7, 18.4 and 16.9 fF a side. On the drawing with 100 um off-bias resistors (commit 9da108f), where it added 7.6 fF at tt, leaving groups of the extracted capacitors out of trial copies of the tt run showed where that came from: 2.9 fF on the tank strips, most of it to the substrate, 1.6 fF between a and b in the switch, 1.5 fF from the plates and the switch wiring to vss, 0.8 fF to the code line and 0.5 fF to the off line. Magic counts the side coupling of two wires only within 8 um, so it counts none between the tank strips. The code line couples 0.43 fF to a and 0.30 fF to b in each unit (extraction of a single row), which puts an estimated 0.6 fF more on tankp than on tankn with every unit off.

The oscillator bench at the slow corner, `signoff sim signoff/pll.toml vco --corner slow` with the drawn bank and with `--schematic`, on commit 9767b5a:

| Figure | Extracted bank | Schematic bank | Limit |
|---|---|---|---|
| band_low (GHz) | 5.937 | 5.963 | at most 6.2 |
| band_high (GHz) | 6.534 | 6.609 | at least 6.45 |
| band_overlap (%) | 378.6 | 347.9 | at least 30 |
| tail code of the run | 19 | 19 | |
| CPU time of the bench (s) | 580.4 | 498.8 | |

## Control logic

pll_ctrl is synthesised and placed and routed by the stock OpenROAD flow on sg13g2_stdcell (`flow/`, `make flow`, and the flow bench in `signoff/pll.toml`), with clk_logic at 10 ns and fb_half at 9.5 ns. The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, which lie outside the IP's supply range on both sides. The final timing is read at each library alone on the routed layout's extracted parasitics with a 5 % early and late derate, and power at the typical library (1.2 V, 25 C) with the clocks at their constrained rates and every other input at an activity of 0.1.

| Item | Figure | Limit | Source |
|---|---|---|---|
| worst setup slack, slow and fast libraries (ns) | 6.43 (slow) | at least 0 | extracted layout of the routed logic, flow bench |
| worst hold slack, slow and fast libraries (ns) | 0.110 (fast) | at least 0 | extracted layout of the routed logic, flow bench |
| routing, antenna and placement violations, with slew, capacitance and fanout misses | 0 | 0 | routed logic, flow bench |
| power at the typical library (mW) | 2.34 | at most 2 (stretch) | extracted layout of the routed logic, flow bench (missed) |
| standard cells | 1138 | | routed logic, flow bench |
| standard-cell area (um2) | 18975 | | routed logic, flow bench |
| core area (um2) | 48829 | | routed logic, flow bench |

These figures come from the flow bench in the signoff run that CI made on commit eeb940c. The flow is not checked by `make lvs`, which fails as the flow installs it, and the flow's GDS is not run through the kit's KLayout deck. The logic bench (`scripts/logic_bench.py`, 34 cases, Icarus) closes the logic's loops around a behavioural model of the analog side.

## Behavioural view

`views/pll_behav.sv` is a SystemVerilog view of the whole IP for chip integration. It holds the real pll_ctrl and behavioural oscillator, dividers, loop and post-divider, and has the ports of the table above without vdd and vss. `make behav` and `tests/test_behav_view.py` run it under Icarus and compare its event times with the phase-domain model's sequencing. At the typical corner, with the search ending on code 0 and its recount, the start-up wait ends after 32 logic cycles, the amplitude calibration after 92 and the band search after 612, as in the model, and the pump is enabled one cycle later. The view locks 8.053 us after rst_n against the model's 8.031 us, 0.28 % apart, where the model's figure is computed when the comparison runs from the loop that the model bench printed at tt on commit 2dd5e37. The view's loop time constant is fitted to the model's acquisition at tt, so that agreement checks the sequencing of the real logic, not the loop, and it has been compared at tt alone. `views/README.md` lists what the view models and what it leaves out.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| capacitor bank, drawn | 6228 (94.4 by 66.0 um) | layout, signoff run of vco_bank.toml on commit 9767b5a |
| control logic, core of the routed block | 48829 (18975 of standard cells) | routed logic, flow bench |

The IP's own area is not given, because its analog blocks other than the bank are not drawn and the IP is not placed.

## Crossings

`make crossings` runs the shortest bench of each analog block once, outside CI, at the crossings of the specification's ranges: slow and cold (ss, 1.14 V, -40 C, wcs passives), fast and hot at 1.14 and at 1.26 V (ff, 105 C, bcs passives), and the slow and fast transistors each against the other side's passives. `doc/crossings.md` gives every figure with its run: the bank, pfdcp, startup and vco benches on commit d7b349d and the outclk bench on commit 87c5640, extracted bank. The bank, the swing hold and band_low, band_high and band_overlap meet their rows at every crossing, and the top band reads 6.453 GHz with ff transistors at 1.26 V and -40 C against wcs passives, where every band sits lowest (row band_high_fast_slow_passives of `signoff/crossings.toml`, at least 6.45 GHz). The detector and pump run at 0.3, 0.6 and 0.9 V and meet their rows at four crossings, with phase errors from -11.3 ps (fast and hot at 1.14 V, 0.9 V) to +8.4 ps (slow and cold, 0.6 V). Fast and hot at 1.26 V they read -12.2 and -10.5 ps at 0.6 and 0.9 V, but at 0.3 V the bench's search found no zero of the net charge in its four runs, so that crossing gives no figure. The start-up margin reads 1.62 slow and cold, 1.97 with slow transistors against fast passives and 1.77 with fast transistors against slow passives, against at least 2, and device_stress reads 1.67 to 1.95 V against at most 1.5 V everywhere except slow and cold (1.48 V). tuning_headroom reads -0.29 to +0.21 % against at least 0.3 %. The output path fails at two crossings: slow and cold the output ran at 1/1.39 of the oscillator, and with fast transistors against slow passives at 1/2.8, where the bench stops. At the other three mode_switch reads 0 and output_swing_div1 0.807, 1.013 and 0.530 V (fast and hot at 1.14 and 1.26 V, slow transistors against fast passives). These cases are not mended yet and stand in `signoff/pending` (crossings_run).

## Stretch rows

| Row | Figure | Stretch limit | Source |
|---|---|---|---|
| jitter at slow (ps) | 0.98 | at most 1.1 | model, jitter bench |
| power at tt (mW) | 17.2 | at most 24 | extracted bank, loop |
| logic power (mW) | 2.34 | at most 2 | routed logic, flow (missed) |
| class-C amplitude against the transient (%) | 19.8 / 15.7 / 22.6 | at most 15 | model against extracted bank (missed) |

The jitter meets its stretch limit with 0.12 ps to spare, and 0.95 ps of it comes from the oscillator, most of that from the tail's reference mirror, whose gate line filters its flicker only above about 150 MHz. A gate-line filter corner well below 1 MHz would take most of it out. The logic's power rests on an input activity of 0.1 on every input but the clocks, and the flow's own clock tree and fill. The amplitude model's square-law class-C expansion understates the cores' large-signal current in moderate inversion.

## Remaining misses

Every row below stands in `signoff/pending` with its figures at each corner and its cause, and `doc/failures.md` holds the attempts.

| Row | Worst corner | Limit | Cause |
|---|---|---|---|
| startup | 1.62 at slow and -40 C | at least 2 | the coil takes most of the tank's loss, and wider cores put overlap capacitance on the tank and pull the top band under band_high |
| device_stress | 1.953 V at fast and 105 C | at most 1.5 V | the first varactor segment's gate sits at vdd with the tank's swing on it over a bulk at vss, and the tank-driven gates of the peak detector and post-divider and the off bank plates also pass 1.5 V |
| tuning_headroom | -0.12 % at slow | at least 0.3 % | the fine range at the calibrated tail code is 2.2 to 2.4 % against the 3.2 % of the frequency plan |
| mode_switch | 0 at every corner | at least 0.75 | a pulse that swings less than 0.8 V counts as no width, and the /1 output and the changes between /4 and /2 leave such pulses. By width alone the shortest pulse is 0.154 at fast, because the post-divider's mux passes through an all-off state and its select flops switch at a phase that moves with corner |
| output_swing_div1 | 0.478 V at slow | at least 0.8 V | the /1 pair is driven straight from the tank, and at the least tank swing that holds lock (0.463 V at slow) the output does not fill the driver's 0.45 V a side |

The bandwidth and phase margin rows are read at tail code 31, while the loop runs at the calibrated code, where a copy of the model bench run outside CI misses bandwidth_max at tt and fast and phase_margin at slow (`signoff/pending`, bandwidth_calibrated_code). The drift budget of the frequency plan is over at slow (drift_budget), the whole signoff run is over its CPU budget (cpu_budget), and the output path fails at slow and cold (crossings_run).
