# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic simulation in ngspice unless stated.

## Loop filter

**Crossover below target at the first filter values.** R1 of 8 kohm with C1 of 53 pF gave a crossover of 1.655 MHz and a closed-loop bandwidth of 2.73 MHz in the model at 350 MHz/V, not 1.9 and 3.1 MHz. Icp R1 Kvco / N was about 17 % short. The filter is sized by `model.design` from the measured oscillator gain instead of the first hand values.

**Phase margin under 50 degrees at the least gain.** With R1 at 10 kohm, C1 at 33.5 pF and C2 at C1/25, the model bench read a phase margin of 49.3 deg at the fast corner (band 4, 0.3 V) and least bandwidths of 1.30, 1.06 and 1.53 MHz at tt, slow and fast, in the signoff run of the reworked oscillator. The oscillator gain now spreads from 151 to 276 MHz/V over the locking bands and window, and at the least gain the crossover came within about twice the zero. R1 is 16 kohm, C2 is C1/40 and R3 is 5 kohm, so the crossover rises with R1 and the C2 pole stays clear of it at the greatest gain. The model bench then read a phase margin of 58.8, 58.9 and 59.2 deg and least bandwidths of 1.85, 1.50 and 2.14 MHz at tt, slow and fast (one run a corner with `signoff sim`), still short of 2 MHz at tt and slow. With the cascoded servo, whose pulsed currents are 95 to 109 uA at slow instead of 63 to 93 uA, the signoff run of commit 8da1fb5 read least bandwidths of 2.53, 2.09 and 2.66 MHz, greatest bandwidths of 4.18, 3.74 and 4.40 MHz and phase margins of 55.6, 54.8 and 57.1 deg at tt, slow and fast, so bandwidth_min is met with 4.5 % to spare at slow.

**A large C3 costs phase margin.** C3 = C2/2 gave 57.9 deg against 59.8 deg for C2/4 in the model. C3 is C2/4, and the varactor's capacitance on vtune counts as part of it.

## Bias

**Slow start-up.** The start-up device let go as soon as the NMOS gate crossed threshold, and the core crept up over about 1.5 us on 5 pF of mirror gates. The kick now pulls the PMOS gates to vss, and its sense device is a full copy of the diode, so it lets go only near the operating point. The core settles within 0.5 us at every corner.

**Start-up left on at the fast corner.** The sense node sat at 0.36 V, so the start-up stayed partly on. The pull-up is weaker (l = 10u) and the sense device is full size.

**V/R start-up stuck on.** Its pull-down was stronger than the copy of the branch current, and ib_cp read 31 uA. The pull-down is biased from the core's gate and the copy is larger.

## Charge pump and detector

**Sink current drifts with vctrl.** The sink changed about 10 % between 0.3 and 0.9 V even at L = 4u, from drain-induced barrier lowering. The sink, its reference and the source-side copy are cascoded.

**Weak steering switches.** 2u and 4u switches dropped 0.1 to 0.3 V with their sources near vctrl. The switches are 10u (NMOS) and 20u (PMOS).

**Both PMOS switches off at the crossing.** The up/upb crossing sat at mid-rail, psrc jumped and a 330 uA spike reached vctrl. The up drivers fall fast and rise slowly, and the dn drivers rise fast and fall slowly, so one switch of each pair is always on.

**Static phase error at the window ends.** The pfdcp bench read a zero-charge offset of -35.3 ps at 0.3 V at the typical corner, +67.6 ps at 0.9 V at the slow corner and -35.9 ps at 0.3 V at the fast corner, over the 25 ps limit. The replica amplifier drove vrep as a unity-gain buffer, so it carried the idle up/down imbalance of 2 to 3 uA and sat 15 to 36 mV off vctrl. Each pulse then shared that offset with about 0.2 pF on the switch-side nodes, and a reset overlap of 340 to 660 ps turned the DC mismatch into more charge. The amplifier now servoes the source gate so that vrep sits at vctrl with no current of its own, and the source device is 100u at l = 0.5u. An AC run of the devices on each node, at its idle bias, gives 84 to 92 fF on psrc over the window at every corner and 79 to 99 fF on nsink at the typical corner. nsink reaches 111 fF at the slow corner at 0.3 V, where its junctions sit at the least reverse bias, so it is still 11 % over the 0.1 pF of the plan there (a narrower sink cascode is the next step). Two long-channel inverters left the reset path, for an overlap of 131 ps at the typical corner and 180 ps at the slow corner.

**Table rows read before the replica node settled.** The first charge table of the servo pump stepped the offset every second cycle. vrep and the servo take about 40 ns to settle after a change, so the rows carried the previous row's state and the bench read +7.0 ps at 0.3 V at the typical corner, where a run held at that offset still gave +3.05 fC a cycle (about 24 ps). Every row is now a run of its own at a steady offset, 8 cycles to settle and 2 counted, and secant steps find the zero (-8.9 ps at the same point).

**Operating point with a detector flop set.** One mismatch sample at 0.3 V found an operating point with dn high, which put the sink on vctrl and left the source alone on vrep. The servo turned the source off, vrep sat at 1.12 V, the first cycle sank 200 fC and the bench read +150 ps. The pfdcp decks now hold cp_en low through the operating point and enable the pump half a cycle before the first reference edge, as the control logic does after the band search.

**Static phase error over mismatch samples.** The phase_error_mismatch row is judged on the mean and three sigma of 20 fixed-seed samples at each control voltage on its own, and signoff draws the samples at every corner. Attempts:

1. Buffered replica node, 340 to 660 ps of reset overlap, the worst of the three control voltages in each sample: mean -9.2 ps, three sigma -136 to +117 ps. The buffer carried the idle imbalance, and the worst of three mixed two groups of samples.
2. Servoed source, 131 ps of overlap, under 0.1 pF on each switch-side node, one control voltage a run: three sigma -25.11 to +9.25 ps at 0.3 V (mean -7.9 ps, sigma 5.7 ps), -11.35 to +13.06 ps at 0.6 V and -29.29 to +14.63 ps at 0.9 V (mean -7.3 ps, sigma 7.3 ps, one sample at -28.3 ps). Both ends of the window miss because the mean sits 7 to 8 ps below zero. At 0.3 V only the servo's PMOS pair works and it has a systematic offset of about 3 mV, and vrep rises between pulses, so in a run at the typical corner vrep sat 7 mV above vctrl when the pulse began. That voltage on about 0.18 pF of switch-side capacitance is about 1.3 fC a cycle, or 7 to 10 ps.
3. Cascoded servo mirrors, a 4 pF hold capacitor on vrep and the zero network moved to 7 kohm and 12 pF (adopted). With both switches idle and a 10 mV step on vctrl, the servo of attempt 2 settled 3.45 mV above vctrl at 0.6 V at the typical corner (schematic). The NMOS mirror outputs at pgate and pc sit 0.35 to 0.4 V above their diodes, and channel-length modulation of those l = 2u devices gave the offset. Each NMOS mirror of the servo is now a wide-swing cascode biased from vcas, so its two lower devices share one drain voltage, and the offset is 0.57, 0.67 and 1.30 mV at 0.3, 0.6 and 0.9 V at the typical corner and 0.59 and 1.55 mV at 0.3 and 0.9 V at the slow corner. The rest at 0.9 V comes from xma7, the PMOS copy into nc, which is not cascoded. The hold capacitor keeps vrep within about 20 mV of vctrl over five lone pulses (lone pulses below). The pfdcp bench at the zero-charge offset reads the figures in the table, every one within the row.
4. Series-RC compensation at the gate instead of the zero on vrep (10 kohm with the 5 pF gate capacitor, 12 pF straight on vrep). The vctrl step overshoots 28 % instead of 65 % at the typical corner, and the model bench reads 109 to 114 uA up and 102 to 108 uA down at the slow corner with a lock time of 7.97 us and a least bandwidth of 1.45 MHz. The mismatch row missed at the slow corner at 0.9 V (three sigma -15.86 to +31.58 ps, one sample outside) while reading -16.5 to +20.1 ps or better at the typical and fast corners and at slow 0.3 V, so it is not adopted.

| Corner | vctrl | Phase error | Three sigma over 20 samples | Spur |
|---|---|---|---|---|
| tt | 0.3 V | -0.08 ps | -13.27 to +17.28 ps | -105.9 dBc |
| tt | 0.6 V | +0.21 ps | -10.45 to +13.51 ps | -97.0 dBc |
| tt | 0.9 V | -0.54 ps | -11.82 to +14.85 ps | -97.1 dBc |
| slow | 0.3 V | +1.45 ps | -14.91 to +24.22 ps | -104.0 dBc |
| slow | 0.6 V | +6.57 ps | -6.93 to +24.80 ps | -98.2 dBc |
| slow | 0.9 V | +4.64 ps | -8.20 to +23.85 ps | -98.1 dBc |
| fast | 0.3 V | -1.55 ps | -12.88 to +13.02 ps | -108.7 dBc |
| fast | 0.6 V | -4.62 ps | -13.37 to +6.54 ps | -96.1 dBc |
| fast | 0.9 V | -3.63 ps | -14.70 to +9.87 ps | -95.9 dBc |

The slow corner keeps about 1 ps of margin at 0.6 V. Its mean sits 5 to 8 ps above zero whatever holds vrep: with vrep held by an 800 um square capacitor in a trial deck the zero-charge offset at 0.6 V is the same +7.4 ps, so it comes from the switching of the detector and pump at that corner and not from the servo.

**Secant step from the nominal pump current.** The pfdcp bench's search for the zero of the net charge takes its first step from 125 uA, but the slope that a steady run sees is 88, 145 and 130 uA at 0.3, 0.6 and 0.9 V, because the net charge moves vctrl on the filter's fast nodes within the run and changes the pump's imbalance. The source and sink each carry 129 to 130 uA. A first step from the run's own pulsed current was no better, so about a third of the mismatch samples still take a third steady run. Still open.

**Mismatch at the slow corner.** The phase_error_mismatch row judges its 20 samples at tt, slow and fast. With the detector of commit dbb2deb the slow corner read -25.18 to +21.26 ps at 0.3 V, -18.02 to +26.60 ps at 0.6 V and -26.59 to +26.24 ps at 0.9 V, sigma 7.4 to 8.8 ps against 5.7 to 6.8 ps at tt (`signoff sim --corner slow`, schematic; 0.9 V again on commit ef09803 with the same figures). Cause: at ss, 1.14 V and 105 C every stage between a pin and a pump switch is slowest, so each device's threshold and length spread moves its delay furthest. Each pin passed two small inverters (refa, refc and fba, fbc) before the flops, and each of them adds its own spread. A trial run outside signoff at slow and 0.9 V moved each device of the detector and pump by three of the kit's sigmas, one parameter at a time, and read the zero after each (threshold as a gate offset, length by 6 nm, current factor by width): the sum predicts a sigma of 7.3 ps, 6.5 ps of it from the detector and 3.4 ps from the pump. The flops' output inverters gave the largest shares (3.1 and 2.8 ps), then the output stage's pass gates and pre-drivers, the pump's switches and the servo's NMOS mirror. It put 2.2 ps on the input buffers, but taking them out cut the sigma at slow and 0.9 V from 8.8 to 5.7 ps (attempt 5), so that trial, one device at a time, understates their share. For the PMOS at l = 0.13u the kit's 2 nm length spread moves the drain current by 1.8 % (0.2 % for the NMOS), against 0.8 % at l = 0.2u. Attempts, with the mean and three sigma at slow (`signoff sim`, schematic, 20 samples):

1. Pins straight into the flops, flops three times wider, output pre-drivers and pass gates three times wider and the slow dn drivers at 2u/0.26u: sigma 3.96 ps at 0.3 V and 6.02 ps at 0.9 V, but the zero without mismatch moved to -11.9 ps at 0.3 V at tt and -15.6 ps at slow, and 0.3 V missed at slow (-26.13 ps).
2. The first unit's input buffers, the second stage doubled, into the three-times-wider flops, with the first output stage: sigma 7.35 ps at 0.3 V and 8.81 ps at 0.9 V, no better than before (-34.42 ps at 0.9 V).
3. Pins straight into the three-times-wider flops, with the first output stage: sigma 4.64 ps at 0.3 V and 6.15 ps at 0.9 V, and a zero without mismatch flat over the window at tt (-4.5, -3.6 and -4.4 ps) but -11.7 ps at 0.3 V at slow. One sample at 0.3 V stopped on a time step too small in ngspice.
4. As 3, with the down flop's evaluate pair a tenth wider (6.6u) to trim the 4.5 ps: every point within the row, the worst -19.25 ps at slow and 0.9 V. But the model bench's pump deck read the down current 2 to 3 uA lower at slow (96.4 to 102.8 uA against 99 to 106), and bandwidth_min fell to 1.971 MHz at slow, under its 2 MHz. The wider flops' sharper edges into the output stage set that, because the first unit's flops behind the same pins read the first unit's currents to 0.03 uA.
5. The first unit's detector with the pins straight into its flops, and no other change (adopted): sigma 4.97, 5.04 and 5.71 ps at slow, every point within the row, the worst +21.54 ps at slow and 0.6 V. The table gives its figures.

| Corner | vctrl | Phase error | Three sigma over 20 samples | Spur |
|---|---|---|---|---|
| tt | 0.3 V | +1.36 ps | -8.32 to +13.57 ps | -98.3 dBc |
| tt | 0.6 V | +1.92 ps | -6.78 to +13.10 ps | -89.4 dBc |
| tt | 0.9 V | +1.07 ps | -10.11 to +14.12 ps | -90.0 dBc |
| slow | 0.3 V | -2.97 ps | -15.59 to +14.23 ps | -95.9 dBc |
| slow | 0.6 V | +4.41 ps | -8.71 to +21.54 ps | -90.2 dBc |
| slow | 0.9 V | +0.64 ps | -14.93 to +19.32 ps | -91.0 dBc |
| fast | 0.3 V | +3.46 ps | -4.23 to +12.47 ps | -101.4 dBc |
| fast | 0.6 V | +0.02 ps | -6.41 to +7.73 ps | -89.0 dBc |
| fast | 0.9 V | +0.77 ps | -7.86 to +10.52 ps | -88.9 dBc |

The figures come from `signoff sim signoff/pll.toml pfdcp --samples 20` on the adopted netlist (schematic). On the same netlist the model bench reads bandwidth_min 2.005 MHz, phase_margin 53.97 deg and lock_time 8.55 us at slow (`signoff sim signoff/pll.toml model`), against 2.006 MHz, 53.9 deg and 8.55 us before, and the powerup bench's reset_hold is unchanged (51.9 us at slow and -40 C). With no input buffer in the detector's path the reference buffer's share of the jitter is gone; the tap that drives ref_buf for the reference divider stays.

**Lone pulses upset the replica node.** vrep has no low impedance of its own, so during a lone up or down pulse the idle side pulls it toward a rail, and the servo then moves the source gate. In the model bench's pump deck at the typical corner and 0.6 V (feedback 300 ps late for five cycles, then 300 ps early for five, schematic), vrep fell by 250 mV during each lone up pulse and sat 47 mV above vctrl when the next one began, because the servo averages vrep over the whole cycle. A 4 pF capacitor straight on vrep (xcd) limits the drift to about 20 mV over five lone pulses. The same deck then gives 117 and 126 uA up and 107 and 119 uA down at 0.3 and 0.9 V at the typical corner, and 101 to 109 uA up and 95 to 104 uA down at the slow corner. With vrep held by an 800 um square capacitor in a trial deck the slow corner reads 114 and 111 uA up and 106 and 109 uA down at 0.3 and 0.9 V, so this bench's reading at the slow corner cannot reach 125 uA by holding vrep alone. A larger hold capacitor needs a larger zero capacitor for phase margin, and 12 pF with the zero at the gate (attempt 4 above) came within about 5 % of that ceiling but cost the mismatch row at the slow corner. The next step is a small buffer that supplies the idle side's charge during a lone pulse, with the servo sensing a replica branch that never switches.

**Pump charge arrives after the pulse.** With the buffered replica node, each cycle the pump sank about 5 fC around the pulse and returned it over about 2 ns, which left a sawtooth of 37 to 72 uV on vtune (spur -81 to -83 dBc). With the servo and the run held at its zero-charge offset, the ripple is 0.9 to 21 uV and the spur -95 to -123 dBc over the three corners and control voltages. With the hold capacitor on vrep it reads 8.3 to 32.3 uV and -95.9 to -108.7 dBc, still far inside the spur row. With the slower servo (attempt 5 in the note on the transistor loop under Closed loop) it reads 21 to 77 uV and -89.0 to -98.2 dBc at the typical corner. It grows toward 0.9 V, where the charge still moves within the cycle, and is not fixed further.

**Servo creep in the static phase error reading.** The pfdcp bench read the zero of the pump's net charge in the fifth cycle of runs started from the idle operating point. `make pump-creep` (schematic, typical corner, 0.3 V, mismatch sample 19 of 20, the furthest from zero) ran that sample's pump deck for 800 cycles, each run following the zero that the run before it read. The servo rings for about 300 cycles rather than decaying within 40 to 80: the zero rises to 16.12 ps at cycle 32, falls to 15.54 ps at cycle 258 and settles at 15.651 ps, 0.21 ps under the 15.857 ps of the counted cycle, so a run of 100 cycles would have stopped mid-swing. In the settled loop vrep and nzero sit at their idle level and the source gate sits 14.4 uV lower, so that the source supplies the charge that the pulses leave on the replica side. Every pump run after the bench's first now starts there, through initial conditions on pgate, vrep and nzero, with the gate shift read from the replica side's charge in the runs before. The same deck started that way reads 15.682 ps at the counted cycle and 15.636 ps settled, a creep of 0.046 ps. The bench then reads phase_error of -0.655 ps at tt and -1.424 ps at slow at 0.3 V (-0.464 and -1.434 ps before), and the mismatch samples at 0.3 V -22.47 to +23.87 ps (-22.36 to +24.08 ps before), with 51 steady runs for the 20 samples against 48 (`signoff sim`, commit d3eb4a8; the long runs on ccd0b15, which differs only in a comment). Trial decks outside the project on the same sample read the zero 0.43 ps lower at a 10 ps time step than at 2 ps, which is more than the creep and is not yet run as a recorded case.

**Static phase error with the divider's own fb edge.** The pfdcp bench drove ref and fb with the same 50 ps ramp through rppd, so the detector's zero rested on two identical edges. With fb driven as div_tspc drives it, through a copy of its three-inverter output stage into the 10 fF fb wire, the zero of the net charge moved from -0.65 and -0.41 ps to -4.04, -3.83 and -5.68 ps at 0.3, 0.6 and 0.9 V, and phase_error_mismatch missed with -27.60 ps at 0.9 V (mean -4.59 ps, sigma 7.67 ps) (pfdcp bench, tt, schematic, `signoff sim` on commit 1fefe85). The driver's 4u fb pmos gives a rise as steep as the reference's at mid-rail but a slow last 20 %, and the detector's first inverter reaches mid-rail only when its input is near the rail, so fb reached fbc 2.7 ps later than ref reached refc for the same crossing at the pins.

Trial runs at 0.9 V on mismatch samples 1 to 8 with the devices of one block varied at a time (tt, schematic, outside signoff) gave a sigma of 5.5 ps from the detector, 1.8 ps from the pump and 0.3 ps from the divider and bias. Within the detector no group of devices dominates. A 10 % wider device moves the zero by up to 7.5 ps for the flop output inverters' pmos, and for the pmos devices at l = 0.13u the kit's 2 nm length spread weighs about twice their threshold spread. The attempts below give the sigma over those 8 samples (10.8 ps before) and the zero at 0.3, 0.6 and 0.9 V. Attempts 1 to 3 also had div_tspc's xm4k at 1.2u.

1. Flops and reset inverter twice as wide, servo input pairs at four times their area and the servo's mirror units twice as long: 9.3 ps, zero -5.1, -4.6 and -5.5 ps.
2. As 1, with the flop output inverters twice as wide as well: 9.5 ps, zero -7.6, -6.9 and -8.1 ps, because the wider inverters slow upn and dnn.
3. As 1, with the pmos devices of the flops' second stages, the flop output inverters and the output pre-drivers at l = 0.2u: zero -15.8 ps at 0.9 V.
4. As 1, with div_tspc's fb pmos (xm4n) at 8u and the nmos that drives its gate (xm4m) at 2u (adopted). The fb rise settles as fast as the reference's, and the zero is +0.21, +0.80 and -0.19 ps. The trial of this step with xm4k at 1.2u read 9.2 ps over the 8 samples, and the netlist keeps xm4k at 0.5u.

The netlist of commit dbb2deb read the figures below (pfdcp bench, schematic, `signoff sim` on commit dbb2deb). The phase_error_mismatch row was then judged at tt alone; Mismatch at the slow corner gives the slow corner's statistic and the detector that now meets the row at every corner. On the same commit the model bench's rows hold at the three corners (bandwidth_min 2.04 MHz at slow, the closest to its limit) and the loop bench's rows at tt (model_agreement 11.3 %, power 20.5 mW), and the loop bench was not run at slow or fast.

| Corner | vctrl | Phase error | Three sigma over 20 samples | Spur |
|---|---|---|---|---|
| tt | 0.3 V | +0.21 ps | -16.10 to +20.79 ps | -98.1 dBc |
| tt | 0.6 V | +0.80 ps | -14.49 to +19.46 ps | -89.7 dBc |
| tt | 0.9 V | -0.19 ps | -19.72 to +21.27 ps | -90.0 dBc |
| slow | 0.3 V | -4.20 ps | -25.18 to +21.26 ps | -95.9 dBc |
| slow | 0.6 V | +2.98 ps | -18.02 to +26.60 ps | -90.6 dBc |
| slow | 0.9 V | -0.95 ps | -26.59 to +26.24 ps | -90.8 dBc |
| fast | 0.3 V | +2.93 ps | -10.09 to +18.93 ps | -101.3 dBc |
| fast | 0.6 V | -0.92 ps | -12.11 to +13.95 ps | -89.0 dBc |
| fast | 0.9 V | +0.08 ps | -15.46 to +16.93 ps | -88.7 dBc |

**No zero of the net charge fast and hot at 0.3 V (pfdcp bench).** At ff, 1.26 V and 105 C with bcs passives the pfdcp bench's search ended its four runs at 0.3 V with every net charge positive, the last 0.01 fC near -6.2 ps, so the crossing gives no figure there (`make crossings` on commit d7b349d). A trial copy with eight runs then stopped on its swapped-slope guard between two runs 0.1 ps apart, whose charges differ by less than the run-to-run spread while the servo's residual stays over its 0.03 fC tolerance. Cause: the search ends only on a run that started settled, and near zero its secant steps fall inside the noise of the servo's start state. The search now steps from the last run at the nominal slope where the last two runs lie closer than its 0.5 ps tolerance, and takes up to six runs. With the four-run search the same guard stopped mismatch samples of attempt 1 under Mismatch at the slow corner, and that detector needed five runs at 0.9 V at slow. The crossing has not been run again, so it stays listed in `signoff/pending` (crossings_run).

## Dividers and output

**NMOS tail under the clock pair (div2_cml).** At the slow corner the tank common mode left about 0.1 V for the tail, which sat in triode at half current, and the latch gain fell below 1. The tail is a PMOS mirror above the loads and the clock pair goes straight to vss. The same change went into postdiv.

**CML-to-CMOS gain of about 1 (div2_cml).** At the slow corner both inverter devices sat near threshold at the trip point, so clk_div2 never reached the rails. The first stage is wider against its load and the second stage is biased at its trip point by a resistor.

**Reset flops (postdiv).** The master latch was reset through a NOR, so Q went to 1 after reset release while the select clock was stopped at the slow corner. The master is forced through a NAND on rst_n, and the slow select clock has long-L stages biased at their trip points.

**Alternate fb periods of 4996 and 5004 ps (div_tspc).** The fb_half stage loaded the fb predriver differently in its two states. That stage has its own clock buffer, and the period spread is 0.5 ps.

**Outbuf tail in triode.** The low input common mode from postdiv left the tail near 0.14 V, at 3.8 mA instead of 5 mA. A self-cascode reference runs its unit device at about the tail's voltage, for 4.6 mA at the typical corner.

**No output swing in /4 at the fast corner (postdiv, outbuf).** The post-divider's output pairs sank the current of a PMOS source through loads hung from it and had no tail, so their common mode sat wherever the selected pair's drains had to be to sink that current, 0.3 to 1.1 V over the modes and corners. In /4 at the fast corner the /4 pair, driven by the second stage's latch, pulled postp and postn down to 0.32 V, outbuf's tail fell to about 1 mV and the output swung 0.18 V. At the slow corner outbuf's 24 um pair needed about 1 V of gate for its 5 mA, so its tail sat near 0.1 V in every mode. The outclk bench read the output only at its zero crossings and printed its swing with no limit, so no row caught it. The bench now prints the least differential peak-to-peak swing over a whole period in each mode's steady windows, and three rows hold each mode to 0.8 V, the 0.9 V that outbuf is sized for less the kit's 10 % spread of rppd.

The output loads now return to vdd and the PMOS source is gone, so the high level of postp and postn stays near vdd whichever pair is selected and the pair's strength sets only the swing. outbuf has an input stage (a 20 um pair, 0.28 kohm loads to vdd, 2.2 mA at tt) ahead of a 48 um driver with 100 ohm loads (4.4 mA at tt, still 0.45 V a side), because the driver's wider gate on postp alone cut the /1 swing. No device on the tank changed, and the band search of the outclk bench found the same band and a control voltage within 1.2 mV. The outclk bench (extracted bank, `signoff sim`, one corner a run) reads:

| Corner | Netlists | /1 (V) | /2 (V) | /4 (V) | mode_switch | CPU |
|---|---|---|---|---|---|---|
| tt | commit e56ace7 | 0.468 | 0.562 | 0.648 | 0.446 | 1562 s |
| slow | commit e56ace7 | 0.431 | 0.441 | 0.487 | 0.271 | 1317 s |
| fast | commit e56ace7 | 0.226 | 0.523 | 0.179 | 0.451 | 1628 s |
| ff, 1.26 V, -40 C, wcs passives | commit e56ace7 | 0.039 | 0.297 | 0.001 | no value, output at 1/2.88 | 1309 s |
| ss, 1.14 V, -40 C, wcs passives | commit e56ace7 | 0.235 | no value, output at /1 | no value, output at /1 | no value | 1295 s |
| tt | commit 8cfb267 | 0.830 | 0.922 | 0.982 | 0.157 | 1318 s |
| slow | commit 8cfb267 | 0.727 | 0.876 | 0.991 | 0.033 | 1027 s |
| fast | commit 8cfb267 | 0.838 | 0.865 | 0.905 | 0.229 | 1376 s |
| ff, 1.26 V, -40 C, wcs passives | commit 8cfb267 | 0.678 | 0.758 | 0.816 | 0.273 | 1208 s |
| ss, 1.14 V, -40 C, wcs passives | commit 8cfb267 | 0.491 | no value, output at /1 | no value, output at /1 | no value | 1223 s |

The runs on the netlists of commit e56ace7 were made before the swing measurement and read again with it, and the swings of the two crossings there are the least of the windows that each mode should have held. In /1 at tt the scratch deck below puts outbuf at 6.5 mA against 2.7 mA before, because its tail was starved, and postdiv at 2.56 mA against 2.53 mA, and the loop bench's whole deck at tt reads 20.5 mW (`signoff sim` of commit 8cfb267, 2683 s of CPU) against 17.2 mW in the CI run of commit 9293afa. The swing at slow in /1 is still 0.727 V against 0.8 V. Three attempts, the first and third in a scratch deck of postdiv, outbuf and bias driven by a 6.4 GHz sine of 0.57 V a side on 0.8 vdd through rppd, which read 2 to 5 % above the bench:

1. Loads to vdd and outbuf's single pair widened to 36 or 48 um: 0.55 to 0.60 V at slow in /1. The driver's gate on postp, about 2.5 fF/um, was the pole.
2. The input stage above: 0.727 V on the bench. With 120 ohm driver loads the scratch deck read 0.87 V at slow, but at tt that is 0.56 V a side, over the driver's sizing.
3. The input stage ac coupled to a 0.875 to 0.92 vdd tap through 0.3 pF and 10 kohm: 0.80 to 0.82 V at slow, with both tails above 0.16 V, but its gates would reach 1.5 V at fast, the kit's limit, so it is not in the netlist.

The /1 pair on the tank (2.5 um) drives postp at 6.4 GHz, and more width there loads the tank. Still open.

The shortest pulse of the mode changes fell at every corner. At tt and slow it is set by a dip that touches zero for 12 and 2.6 ps in the second round's reset (+17 mV and -0.5 mV at the output), and at fast by one that reaches -37 mV for 18 ps after each change from /4 to /1. Next come the last /1 half period cut short by the change to /4 at fast (0.32 to 0.35) and the change from /4 to /2 at tt (0.45). The starved driver had smoothed these pulses into wider ones. In the scratch deck the previous post-divider with the new outbuf gives the same narrower pulses (0.29 from /4 to /1 and 0.45 from /1 to /4 at fast, against 0.50 and 0.56 with both previous blocks), so they come from the mux's handover itself, which the retimed post-divider addresses.

**Mode-switch runts (postdiv).** The post-divider of commit 9f43b45 read a shortest pulse of 0.440 of the faster mode's half period at the typical corner, 0.363 at the slow corner and 0.449 at the fast corner on the outclk bench (schematic, signoff run of commit 9f43b45), against 0.75. Its mux passes through a state with every branch off, its select flops switch at a phase that moves with corner, and reset swaps branches asynchronously. Still open.

**Retimed post-divider (not adopted).** Each path has its own switch, retimed by a CML master-slave flop on that path's clock, a parked pair whose series stack conducts only while every path is off, a blanked /4-clocked sequence, and a reset that takes the same sequence. It puts 11.5 um of gate width on each tank side against the present post-divider's 7.5 um. On the outclk bench with the reworked oscillator the first version read:

| Corner | mode_switch | Worst change | CPU time |
|---|---|---|---|
| tt | 0.889 | /2 to /1 | 870 s |
| slow | 0.745 | /2 to /1 | 936 s |
| fast | 0.910 | /4 to /2 | 1090 s |

In the signoff run of commit 8da1fb5 the operating point of every oscillator deck at the slow corner, -40 C and 1.14 V failed (gmin and source stepping, then NaN in the bias), so the vco bench's drift run and the startup bench's slow cold run stopped. The extra 6 fF a side also lowered the top band at the slow corner from 6.473 to 6.444 GHz, under the 6.45 GHz of band_high, and the design was taken out of the netlist at commit 9f43b45. The attempts below were run on a branch with the 1.5 nH coil and are not in the netlist.

**Cold operating point of the retimed post-divider.** The ten TSPC flops of the request synchroniser, the reset synchroniser and the select register leave their third-stage node connected only through off devices while the /4 clock is low, which it is at DC (ck about 0 V in every oscillator deck). At the slow corner and -40 C the leakage of those devices is far below gmin, so ten nodes, each feeding a static inverter, had no usable conductance and the Newton iteration diverged into the bias block. An op-only deck of the oscillator deck (slow, -40 C, 1.14 V, band 15, 0.3 V) failed in the same way within 2 s. With every logic device removed and the path switches tied it converged, with the select clock alone it converged, and with the two synchronisers added it failed again. The post-divider of commit 9f43b45 converges because its flops are static.

Each TSPC flop now has a weak inverter (0.3/0.5 um) from its static output back to its third-stage node, so that node is held by a conducting device at any clock level. The op-only deck then converges at slow with -40 C and 1.14 V, -40 C and 1.26 V, and 105 C and 1.14 V, at tt with -40 C and 1.14 V and with 27 C and 1.2 V, and at fast with -40 C and 1.14 V. The vco bench at the slow corner ran its drift points at -40 and 105 C and at 1.14 and 1.26 V (schematic, commit 46b55d3, 716 s of CPU): drift_pct 0.098 and vhold 0.630 V at -40 C and 1.14 V. The startup bench at the slow corner ran both temperature ends (schematic, commit 46b55d3, 432 s of CPU): startup 1.478 at -40 C and 1.486 at 105 C, unchanged from the previous post-divider, and swing_hold 1.947.

The keepers cost the slow corner its change from /2 to /1. On the outclk bench (schematic, commit 46b55d3):

| Corner | mode_switch | Worst change | CPU time |
|---|---|---|---|
| tt | 0.899 | reset | 831 s |
| slow | no value | /2 to /1 stays at /2 in every round | 840 s |
| fast | 0.910 | /4 to /2 | 840 s |

At the slow corner every other change completes, with 0.625 (/1 to /4), 0.664 (/2 to /4), 0.756 (/4 to /2), 0.765 (reset), 0.770 (/4 to /1) and 0.836 (/1 to /2), but after each change from /2 to /1 the output keeps running at /2. The same sequence without keepers completed every change at 0.745, and the keepers are the only difference, so one of the ten flops now misses its evaluation at the slow corner. Which flop is not found yet. The next step is a weaker keeper than 0.3/0.5 um, or static flops that take reset before the divider runs.

Two other fixes were tried on a one-round outclk scratch deck at the slow corner (band 0 and 0.557 V, from the outclk bench's band search, schematic):

1. Static transmission-gate flops, as in the previous post-divider, in place of the TSPC flops. The operating point converges at every condition above, but the slave of each flop holds whatever state the operating point gives it, and the /4 clock makes only one edge before the bench releases reset at 2 ns, so the select register came out of reset with both bits high (run with the buffered input below). An asynchronous clear of the first two reset flops from rst_n fixed the start only in part: the output still started at /2, and after the changes from /4 to /1, /4 to /2 and /2 to /1 it stayed at /4 (least ratio 0.539, /4 to /2). The cause is not found.
2. The TSPC flops with the keepers read 0.935 (/1 to /2), 0.662 (/2 to /4), 0.776 (/4 to /1), 0.339 (/1 to /4), 0.806 (/4 to /2) and 0.770 (reset), and after the change from /2 to /1 the output stayed at /2. The band and control voltage of that deck came from a search with the buffered input below, so its oscillator ran at 6.377 GHz instead of 6.4 GHz.

**Tank load of the retimed post-divider.** The /1 output pair (2.5 um), the /1 master's clock devices (1 um) and the /1 slave's clock devices (3 um) sit on the tank beside the divide-by-two's 5 um, for 11.5 um a side. A shared input for the /1 path was tried on the same scratch deck: one ac-coupled CMOS buffer on each tank side (40 fF, 20 kohm self-bias, a 1.5/0.75 um first inverter and a 6/1.5 um second inverter) driving the /1 output pair and the /1 retiming, for 7.25 um of gate a side. At the slow corner the first inverter, at a fan-out of about 3, swung only 0.39 to 0.78 V and the buffer outputs 0.75 to 1.13 V, so the /1 output swing was 0.096 V and the output never ran at /1. A buffer that reaches the rails at 6.4 GHz at the slow corner needs a fan-out of about 2 a stage, so three or four stages and about 75 ps of delay in the /1 path, which moves every change into or out of /1 against the divider's paths. That version kept 11.5 um a side, and band_high read 6.447 GHz at the slow corner against 6.45 GHz (vco bench, schematic, commit 46b55d3, 1.5 nH coil). The netlist keeps the post-divider of commit 9f43b45.

At tt and slow the changes into /1 are the weakest, and at the slow corner the first /1 high time after the park is released is 58 ps while the following low time is 86 to 88 ps. A scratch deck (postdiv and outbuf driven by a 6.4 GHz sine of 0.5 V on 0.95 V through rppd, schematic, slow corner) shows why. The /1 request r1 takes about 180 ps to rise through its four-high PMOS stack, the /1 master (9 um rppd loads, 1 um tank-clocked tails) flips only late in the open phase after it, and the resistor-loaded /1 slave then raises en1 passively over about 75 ps, so the /1 switch is still turning on when the tank rises. A faster /1 retiming was run once on the outclk bench at the slow corner (schematic, 1062 s of CPU). The master had half its load resistance and twice its tail width (1 um more gate on each tank side), the slave pairs were 3 um instead of 5 um and the r1 decode was 4 um wide. The changes into /1 rose to 0.795 to 0.822, but the change from /2 to /4 fell to 0.59 and, in two of three rounds, left the output at 1/3.53 of the oscillator. The cause of that failure is not found. The /1 switch must be fully on within 60 ps of the tank's falling edge at the slow corner without disturbing the other paths' sequence.

Earlier versions were run on a scratch deck with the previous oscillator (a 6.4 GHz sine of 0.35 V through rppd, schematic):

1. Slave latches with a PMOS top source drove the switches directly. Their low level of 0.44 to 0.56 V left disabled switches and the park stack conducting, so the /1 output ran at a 46/54 duty cycle and the first pulse after a change was 0.67 to 0.80 at the typical corner.
2. Resistor-loaded slaves, with /2 and /4 through CMOS drivers and the /1 slave driving its switch directly, gave 0.83 at tt, 0.60 at slow and 0.90 at fast. With that tank the /1 slave's low level was 0.6 V at the slow corner, so the /1 switch conducted while parked. On the outclk bench with the previous oscillator it read 0.785 at tt and 0.578 at slow.
3. Driving the /1 switch and park device through high-trip CMOS inverters from the /1 slave gave 0.80 to 0.93 at slow and 0.72 to 0.76 at fast, but 0.09 to 0.56 at tt. There the /1 master resolved at the end of its open phase, so the slave flipped half a tank period late, inside the high phase.
4. A second tank-clocked flop ahead of the /1 retiming, with the inverters of attempt 3, still gave 0.42 to 0.47 at tt. The master, loaded by a 6 um slave input pair, was too slow at 6.4 GHz.

**The /4 output decays at the fast corner.** After a change to /4 the low level fell from -223 mV to about -50 mV and the high level to +123 mV within about 10 ns. The cause was the post-divider's output common mode, which starved outbuf's tail (No output swing in /4 at the fast corner, above). With the output loads returned to vdd the least /4 swing at the fast corner is 0.905 V peak to peak (outclk bench, commit 8cfb267).

**A reset between the bench's request phases leaves a 21 ps pulse.** With the wait between select and request cut from four to two /4 periods on a trial copy of the outclk bench (schematic, typical corner, commit 6105717), the reset of the first round fell just after a falling edge of the /4 output and left a high pulse of 21 ps, 0.266 of the faster mode's half period, about 290 ps later. The bench's three request phases at four periods read 0.859 for the same reset, so the recorded 0.438 at the typical corner is optimistic. Reset clears the select flops directly, and the decode drives the switch enables without retiming, so the /1 path takes over partway through a cycle. The figure also depends on how long the divider stays in a mode before the next change (0.451, 0.437 and 0.422 at the fast corner with 9, 8 and 7 /4 periods an event), which is not traced yet. The fix belongs to the retimed post-divider, whose reset takes the same break-before-make sequence as a mode change. Still open.

**No ratio change slow and cold (postdiv).** At ss, 1.14 V and -40 C with wcs passives, a crossing that no corner of the sign-off run holds, the outclk bench found the output still at /1 after every requested change to /2 or /4 (`make crossings` on commit e9b56bc, extracted bank, 683 s of CPU). The post-divider's select path does not respond at that crossing. Its cause is not found yet, and the mended output path of commit 8cfb267 still stays at /1 there. With ff transistors, 1.26 V and -40 C against wcs passives the same bench stopped because the output ran at 1/2.88 of the oscillator, which is no divide ratio (`make crossings` on commit 59b8bdd, extracted bank, 739 s of CPU). That output had almost no swing (0.04 V in /1), because outbuf's tail was starved, and with the output loads returned to vdd it divides in every mode (No output swing in /4 at the fast corner, above). The slow and cold case stands open in `signoff/pending` (crossings_run) for the output path's redesign.

**/1 output under its swing at the hold swing (postdiv, outbuf).** Driven at the least tank swing that holds lock, the differential peak that band 15 keeps at the code calibrated at either temperature end (0.388, 0.463 and 0.368 V at tt, slow and fast), the output swings 0.605, 0.478 and 0.675 V peak to peak in /1 against at least 0.8 V, while /2 and /4 keep 0.810 V or more (outclk bench, extracted bank, `signoff sim` of commit 0953383). At the start-up swing /1 reads 0.843, 0.753 and 0.846 V. The /1 pair is driven straight from the tank, so its output follows the tank's swing, while the /2 and /4 pairs are driven from the divider's latches. Every /1 pulse then swings under 0.8 V and counts as no width in mode_switch. Not mended, for the output path's redesign.

## Oscillator

**Colpitts did not start with small C1 and C2.** With about 0.2 pF of C1 and C2 in series the divider's negative conductance is capped near w Cs / 2 once gm approaches w (C1 + C2). C1 is about 0.68 pF and C2 about 0.76 pF, and the cores were narrowed from 640u to 360u to take their gate-drain overlap off the tank.

**Low varactor Q.** rfmode=1 devices at l = 0.3 to 0.5u had a Q of 2 to 9 at 6.4 GHz. The units are l = 0.18u with 2 um fingers, for a Q of about 26 to 40.

**Narrow bank switches.** 5 um switches were 172 ohm at the slow corner and cost 0.8 mS per side at band 15, so the low bands would not start. The switches are 12u with ng=4 (72 ohm).

**Long off-bias resistors.** 190 um of rppd added about 9 fF to each switch node and cut the band step. They were cut to 100 um (52 kohm).

**No start-up margin at the reset codes.** The first cut read a gm margin of 0.83 to 1.05 at band 15, 0.3 V and tail code 31. Its tank lost 2.90 mS differential at slow and -40 C (coil 1.84, cores 0.45, varactor 0.45, bank 0.12, divider inputs 0.03), and one Colpitts core can give at most w C1 C2 / (2 (C1 + C2)), about 1.2 times that. The op point showed why the cores cost so much: at slow and 105 C the source node sees gmb of 4.2 mS, a core gds of 3.0 mS at l = 0.13u and a tail gds of 2.7 mS, because the tail sat at 0.34 V. Still open at 1.49 to 1.50 at slow, 1.71 to 1.72 at tt and 1.92 to 1.97 at fast, against 2. Attempts, each run on the startup bench at slow, -40 and 105 C:

1. Cores 400u at l = 0.25u, tail units of 125 uA at l = 0.5u, C2/C1 near 1.8, the tank common mode at 0.8 vdd for tail headroom and the varactor at l = 0.13u: 1.63 at both ends, band 15 at 5.80 GHz. Core and varactor loss fell to 0.44 and 0.23 mS, but the fine range fell to 1.5 % at slow.
2. Cores 520u with C1 smaller to keep its total: 1.70, but band 15 fell to 5.59 GHz, because the gate-drain overlap (0.37 fF/um) sits straight on the tank, and the top band would then miss band_high at slow. Not kept.
3. The varactor widened 1.38 times at l = 0.13u to win back the fine range: 1.49 at both ends at slow. This is the present design. The coil alone takes 1.88 mS at band 15, so the rest of the tank must lose under about 0.3 mS, with cores that need near 60 mS each, for a margin of 2 at this coil.

**Coil current after a large kick.** The oscillator runs start from an initial condition on the tank ends, and the operating point then carries the kick's voltage across the coil as a dc current (about 11 mA for the usual 30 mV a side). A 0.1 V kick rang the tank to 1.8 V peaks, and the peak detector held a false amp_ok for several ns, so the amplitude search ended at code 0. The amplitude runs use the usual kick and settle 6 ns, and the start-up transient uses a tenth of it.

**div2_cml does not divide at slow and -40 C.** The first cut drove its clock devices straight from the tank with their sources on vss, so the tank common mode of 0.8 vdd set their bias. At slow and -40 C a 3.5 um clock device needs about 0.85 V of gate for 0.25 mA, so the pair steered little of the latch current, and at fast it sat far above threshold, so a small swing left the latches running free. The latch swing then fell to about 0.2 V, and the self-biased inverters of the CML-to-CMOS chain, near threshold at their trip point (Vtn + |Vtp| is close to 1.14 V cold), lost it: an reached 0.43 to 0.75 V, bn 0.34 to 0.70 V and cn only 0.70 to 1.17 V, so clk_div2 stayed low at any swing up to 0.85 V (startup bench, slow, -40 C, hold_ratio 0). A wider third stage, stages three times wider and an NMOS tail under a true clock pair, which was left 0.14 V at slow and -40 C, did not help.

The clock devices are now ac coupled through 100 fF and biased from a replica diode at 0.2 mA each, which holds their overdrive small at every corner. The latch loads are 6.5 um of rppd for about 0.45 V of swing at tt. A pseudo-differential NMOS pair with a PMOS mirror load, ac coupled from the slave and biased from the same replica, gives one rail-to-rail edge ahead of two inverters. The pair has no tail, because a tail does not fit under it at slow and -40 C. Least dividing swing in band 15 (startup bench, schematic):

| Corner | Band 15 | -40 C | 105 C |
|---|---|---|---|
| slow | 5.69 to 5.71 GHz | 0.114 V | 0.278 V |
| tt | 5.81 to 5.83 GHz | 0.143 V | 0.223 V |
| fast | 5.94 to 5.96 GHz | 0.178 V | 0.178 V |

At slow the bench also sweeps frequency. At 6.8 GHz the divider needs 0.221 V at -40 C and 0.223 V at 105 C, and at 7.5 GHz 0.539 V and 0.346 V. The bench's divider deck, run by hand at 1.1 times each corner's top band (7.1, 7.2 and 7.3 GHz), gave 0.276 and 0.277 V at slow, 0.178 and 0.179 V at tt and 0.092 and 0.180 V at fast (-40 and 105 C). At 1.14 V it gave 0.143 and 0.278 V at tt and 0.178 and 0.222 V at fast in band 15. The goal of about 0.2 V is therefore still missed hot in band 15 (slow, and tt at 1.14 V) and at slow near the top band. A replica of 0.75 um, for 0.23 mA a clock device, gave 0.223 V at slow and 105 C and 0.143 V at tt and 105 C on the same deck, but 0.143 V at slow and -40 C, where the hold swing is only 0.22 V, so it is not kept. The divider's share of the tank loss rose from 0.026 to 0.039 mS at slow and -40 C, mostly from the 30 kohm bias resistors on the clock gates, and band 15 moved down 0.05 %. The vco bench at tt still reads band_low 5.812 GHz, band_high 6.532 GHz and band_overlap 215 %. The divider draws 1.92 mA at tt and 6.4 GHz (1.89 mA before) and 2.86 mA at fast, 105 C and 7 GHz, on the divider deck. The divider deck's operating point at slow and -40 C failed with NaN in the bias block for several nearby sizes of the replica, the clock bias resistors and the latch loads, so a resize must be rerun there before it is kept.

**Divider sensitivity read from a free-running divider (startup bench).** The bench counted the divider as dividing when clk_div2 ran within 4 % of half the input. Trial sizes of the replica-biased divider ran free close to half the band 15 frequency at fast, and that check passed them at 0.04 to 0.07 V, where they do not lock. The tolerance is 1 %, which a locked divider meets within 0.3 % over the 1 ns window.

**Swing hold at the cold end.** The amplitude search at 105 C ends at tail code 14 at fast and 20 at slow, which gives band 15 only 0.33 V and 0.22 V of swing at -40 C. The tail reference rises with temperature, so a code found hot gives less current cold, and the margin code of 2 does not cover it. Against the first divider's 0.35 V this read a hold_ratio of 0.95 at fast. With the reworked divider the swing_hold row reads 1.98 and 2.63 at slow, 1.99 and 3.52 at tt and 1.86 and 4.89 at fast (-40 and 105 C, startup bench, schematic), so it is met. A flat tail reference or a larger margin code would still widen the cold margin.

**Tuning headroom.** The row is still missed. The first attempts ran every band at tail code 31, where the tank swings 0.76 to 1.4 V differential and a swing that large averages the varactor's C-V curve flat. There the vco bench read headroom_pct of -0.69 % at tt, -0.82 % at slow and -1.63 % at fast (signoff run of commit 9f43b45), with a fine range of 1.79 to 1.96 % and a fixed-code drift of 0.10 to 0.81 %, against a fine range of about 3.2 % in the frequency plan. Attempts, on the vco bench (schematic):

1. The varactor at l = 0.13u and the first-cut width (to lower its loss for start-up): fine range 1.50 % and 184 MHz/V at slow, against 2.95 % before.
2. The varactor widened 1.38 times at l = 0.13u: 1.78 % and 237 MHz/V at slow, 1.89 % and 258 MHz/V at tt. More width lowers the start-up margin and the top band, which is 6.473 GHz at slow against the 6.45 GHz of band_high.
3. The bench now runs what the product runs. It first calibrates the tail at band 8 and 0.6 V as the control logic does (the least code with amp_ok high, plus the margin code), and then runs the band table, the gain and the drift at that code, which is 20 at every corner. The code calibrated at the corner stands in for the code calibrated at each search end, because four more calibrations, with the drift rerun at each code, would add about half again to the bench's CPU time. With vhold still at 0.55 vdd it read:

   | Corner | Fine range | Gain, spread | Drift | headroom_pct |
   |---|---|---|---|---|
   | tt | 2.10 % | 330 MHz/V, 23.9 % | 0.29 % | -0.74 % |
   | slow | 1.91 % | 304 MHz/V, 38.9 % | 0.36 % | -0.73 % |
   | fast | 2.20 % | 325 MHz/V, 26.6 % | 0.14 % | -0.61 % |

   The smaller swing widens the fine range by 0.13 to 0.25 % and cuts the drift at fast from 0.81 to 0.14 %, but the headroom hardly moves, because every miss is on the upper side. A band kept at a count up to 1/W short needs about 1.6 % of range above vhold, and vhold at 0.66 V sat about 60 % of the way up a band whose gain falls toward the top of the window. At tt the worst case was band 2 for 6.40 GHz, searched at 105 C and 1.26 V and run at -40 C and 1.14 V, with 2.68 % to spare below and -0.74 % above.

   Replayed on those tables, a vhold in proportion to vdd gave at best -0.30 % at the worst corner (at 0.46 vdd, and at 0.47 vdd slow falls from +0.10 to -0.59 %), and a vhold that also falls 0.25 to 0.35 mV/K gave -0.14 to -0.03 %. vhold therefore now comes from its own 0.52 vdd tap of 7.5 kohm, from which a copy of the beta multiplier's core current sinks 6.4 to 16.5 uA, so it falls 0.29 to 0.33 mV/K with the tank's residual drift and sits at 0.49 to 0.60 V over the temperature and supply ends. The bias block draws about 50 uA more. The vref chain is unchanged, so the pump current is too. On the same bench (`signoff sim` of commit 9a4ee55, one corner a run) this reads headroom_pct of -0.03 % at tt, +0.10 % at slow and -0.14 % at fast, with the fine range, gain and drift within 0.01 % of the table above. The bench runs its oscillator decks with KLU, which moved the frequencies by at most 0.004 %, and took 477 to 592 s of CPU a corner. The worst cases are still on the upper side, at 6.40 GHz and 1.14 V: band 1 run at -40 C at tt, band 0 (the top band) run at -40 C at slow, and band 2 run at 105 C at fast.

The supply-independent segment bias and the flat tail reference have not been tried, and the bench has not been run with a code calibrated at each search end. The fine range at the calibrated code, 1.9 to 2.2 %, is still well short of the 3.2 % that the plan budgets at slow. Still open.

**Top band under band_high at the calibrated code.** At tail code 20, measured after the loads settle, the top of band 0 sits 0.4 to 0.6 % lower than at code 31, so the vco bench read band_high of 6.443 GHz at slow against at least 6.45 GHz (6.495 GHz at tt and 6.513 GHz at fast, schematic). At code 31 it had read 6.470 GHz at slow. The coil was made 1.48 nH differential instead of 1.5 nH, at the same Q of 11, which lifts every band by about 0.67 %. The vco bench (schematic, `signoff sim` of the coil change, one corner a run) then reads:

| Corner | band_low | band_high | band_overlap | headroom_pct | CPU |
|---|---|---|---|---|---|
| tt | 5.799 GHz | 6.536 GHz | 261 % | -0.09 % | 521 s |
| slow | 5.696 GHz | 6.485 GHz | 201 % | -0.28 % | 486 s |
| fast | 5.879 GHz | 6.555 GHz | 326 % | -0.06 % | 557 s |

The band grid moves against the two targets, so the headroom changes with it (at slow from +0.10 to -0.28 %) while the fine range, gain and drift stay within 0.02 % of attempt 3. The startup bench at slow reads a gm margin of 1.484 at -40 C and 1.496 at 105 C, as before the change.

**Top band under band_high with fast transistors and slow passives.** The crossings run had no oscillator bench, so band coverage was judged only at tt, slow and fast. At ff, 1.26 V and -40 C with wcs resistors and capacitors (the crossing fast_slow_passives) the vco bench read band_high of 6.401 GHz at tail code 25 against at least 6.45 GHz, every band about 2.3 % under the fast corner (extracted bank, `signoff sim` on the circuit of commit a0db570). The wcs corner raises every MIM capacitor of the tank, and at every corner the body capacitance of the 100 um off-bias resistors sits on the nodes of each open switch. With every unit off (band 0) that capacitance is in series with each plate on the tank. Attempts, each on the extracted bank:

1. Off-bias resistors 26 um (13.5 kohm) alone, in the layout script and the schematic: tuning_headroom at tt fell from -0.14 to -0.295 % (vco bench; a second `signoff sim` of the change on commit 0ebcdb4 read -0.295 % again and 6.462 GHz at the crossing), worse by more than a tenth, so it is not kept alone.
2. The same with the coil at 1.47 nH and the same Q of 11: band_high reads 6.483 GHz at the crossing (tail code 26), but the bands move up and band 11 now reaches 6.24 GHz at the top of the window at slow, where its gain is least (138 MHz/V), so bandwidth_min at slow fell to 1.924 MHz against at least 2 (model bench, `signoff sim` of that change). A trial at 1.4825 nH (run not kept) read 1.963 MHz there.
3. Attempt 2 with the pump current raised 7.4 % to 134 uA through xr2 (94 um instead of 101 um), commit f466dc3. bandwidth_min at slow reads 2.130 MHz. Left out: in the CI run of commit b25cf36, which holds this change and the mended detector, mode_switch read 0.103 at tt against 0.157 before (outclk bench, extracted bank), worse by over a tenth, although slow rose from 0.033 to 0.795 and fast read 0.238 against 0.229. The dips that set it come at a reset and after the change from /4 to /1, at a phase that moves with the tank's frequency.
4. A 1.46 nH coil alone, the resistors left at 100 um: 6.443 GHz at the crossing and tuning_headroom -0.181 % at tt (vco bench, `signoff sim`, run not kept).

Fix: the off-bias resistors are 40 um (about 21 kohm) in the schematic and the layout script, with the coil and the pump as they were (commit 9767b5a). The vco bench at the crossing reads band_high 6.453 GHz at tail code 26. With every unit off the extracted bank carries 43.5 fF differential at tt instead of 49.7 fF, and its loss at 6.4 GHz with every unit off rises from 0.044 to 0.124 mS (bank bench). In `signoff sim` of that commit, one corner a run, extracted bank, tuning_headroom reads -0.003, -0.12 and +0.02 % at tt, slow and fast (from -0.14, -0.21 and -0.08 %), mode_switch 0.309, 0.822 and 0.234 (from 0.157, 0.033 and 0.229), the start-up gm margin within 0.01 of its earlier figures, and bandwidth_min at slow 2.006 MHz (from 2.04 MHz), its least margin. output_swing_div1 at slow reads 0.716 V against 0.727 V before.

**vco bench measured before the tank settled.** The bench measured each band 1.4 to 2.2 ns after the kick, but the tank frequency falls about 0.1 % between 1.8 and 2.6 ns while the loads settle (bands 0 and 15 at codes 20 and 31, tt), and then moves by less than 0.03 % to 6 ns. The bench now measures 2.2 to 3.0 ns after the kick. The other benches that use the shared oscillator runs (model, pfdcp, loop fit, outclk and the noise setting) still measure at 1.4 to 2.2 ns.

**Post-divider switching inside the vco bench's measure window.** From the operating point alone the post-divider's select flops held /4 for up to 2.66 ns before their tied inputs brought them to /1, and the change pulls the tank about 0.1 % lower. Some readings were therefore taken partly before it: band 1 at 0.3 V read 0.036 % high at the typical corner, and at the slow corner the drift runs at 105 C and 1.26 V switched at 2.61 to 2.66 ns, which moved their ratios by 0.08 % and tuning_headroom by 0.074 %. The oscillator runs of the vco bench now start the select flops in /1 through an initial condition, and a run fails if ngspice drops an initial condition for want of its node. With it the vco bench reads tuning_headroom of -0.10, -0.20 and -0.06 % at tt, slow and fast (signoff sim of each corner, schematic). At slow that figure rests on a small margin: at 105 C and 1.14 V band 3 holds 0.004 % below 6.24 GHz, and a shift of 0.006 % changes the candidate bands and moves the figure by 0.15 %.

**Oscillator runs still drift after 3 ns.** Even with the post-divider started in /1, the frequency keeps falling for more than 6 ns, and at slow in band 15 the swing decays from 0.52 to 0.41 V. The cores' gate-bias filter (about 4 ns) and the varactor's DC blocks (about 20 ns) settle slowly, so the 3 ns readings sit 0.02 to 0.05 % above the settled frequency, and a 2.6 ns run, which would save about 10 % of the vco bench, moved tuning_headroom at slow from -0.20 to -0.06 %. The run length stays at 3 ns. At slow and -40 C, amp_ok at code 27 starts to rise between 5.5 and 6 ns, so the 6 ns amplitude reading is also near its edge there.

**Core current follows temperature.** ib_vco from the beta multiplier rises with temperature, so the cores run 1.97 mA each at -40 C and 3.51 mA at 105 C at the fast corner, 7 mA in all against a budget of 4 mA, and cold is the worst start-up case. Still open.

**Gain hump over the window.** The segment bias can't go above vdd, so the top of the window sees only the tail of the vdd segment's C-V curve, and the gain departs from its mean by 24 to 32 % against the 12 % of the frequency plan. Still open.

**Reworked cores tried for start-up (not adopted yet).** Three versions of the cores were run on the startup and vco benches at every corner and both temperature ends, with the honest band check (a band counts only while its swing holds) in the vco bench. Each kept the first-cut bank and coil.

1. Cores 400u at l = 0.25u, tail units of 125 uA at l = 0.5u (about 3.9 mA a core at code 31), C2/C1 near 1.8, the tank common mode at 0.8 vdd for tail headroom and the varactor at l = 0.13u: gm margin 1.63 at slow, core and varactor loss down to 0.44 and 0.23 mS, but a fine range of 1.5 % at slow.
2. The same with 520u cores and a smaller C1: 1.70 at slow, but band 15 fell to 5.59 GHz because the gate-drain overlap sits on the tank, and the top band would miss band_high at slow.
3. Version 1 with the varactor 1.38 times wider: 1.49 and 1.50 at slow, 1.71 at tt, 1.92 to 1.97 at fast, every band holding its swing, band_high 6.473 GHz at slow. The gain fell to about 237 to 267 MHz/V and the fine range to 1.8 to 1.95 %, so tuning_headroom read -0.76 to -1.64 % and the loop filter had to be resized (R1 10 kohm, C1 33.5 pF). At slow and -40 C div2_cml did not divide at any swing up to 0.85 V.

The coil alone takes 1.88 mS at band 15, so the rest of the tank must lose under about 0.3 mS with cores near 60 mS each for a margin of 2 at this coil. With the honest band check, the first-cut oscillator in this netlist holds its swing only in bands 0 to 3 at tt, so its band rows are read from decaying swings. Version 3 is not adopted because its model bench and its slow and fast loop runs have not been repeated on the resized filter. Still open.

**Terminal voltages over 1.5 V at the start-up code.** Once the startup bench measured every sg13_lv transistor in band 0 at tail code 31, the worst terminal pair read 1.968 V at fast and 105 C and passed 1.5 V at every corner but slow and -40 C (`signoff sim` of commit 51e700c, extracted bank). The first varactor segment sets it, gate to bulk at 0.9 V, because its gate is biased at vdd and carries the tank's swing through its dc block while its bulk is at vss. The NMOS with their gates on the tank in the peak detector and the post-divider reach 1.840 V, and the off bank plates 1.670 V against their switch gates. Not mended yet. The varactor gates, the tank-driven gates and the off plates each need a lower bias or an ac coupling that keeps their peak under 1.5 V.

## Capacitor bank layout

Figures in this section are from the bank bench (`bench/bank.sp`) at the typical corner, run with `signoff sim signoff/vco_bank.toml bank` on each drawing's extraction, against 42.1 fF of differential capacitance with every unit off for the same devices with no wiring. A side carries twice the differential figure, and the budget is about 15 fF a side.

**Switch contacts along the whole finger.** The first drawing, with the generator's contacts and metal over the full length of each 2 um strip, read 54.5 fF with every unit off, 12.4 fF (24.8 fF a side) over the bare devices. Its a and b strips faced each other in Metal1 across every gate, 1.35 fF a unit, which alone cost 5.1 fF. Each strip now has one contact at its centre, with its metal reaching towards its own side only, and the a-b coupling fell to 0.33 fF a unit.

**Still 8.3 fF over the bare devices.** With the short contacts the bank read 50.4 fF. The tank strips to the substrate, the plates and the switch wiring to vss and the code line's path past the a plate set most of it. The rows were pulled together to the Metal5 space of 0.24 um (pitch 4.31 um), the top-plate contacts were moved to the outer two thirds of each capacitor so that the plates sit 0.8 um nearer the switch for the same 8.1 um between the tank strips, the stacks went onto the resistor heads, the off line was moved to Metal2 under the plates and to Metal4 over the switch, and the code line reaches the gate at the switch centre. The bank now reads 49.7 fF, 7.6 fF (15.3 fF a side) over the bare devices, and band_high at the slow corner is 6.486 GHz on the oscillator bench (Clock generator datasheet, Capacitor bank layout). Each of these changes moved the figure by 0.1 to 0.4 fF.

**Resistors without EXTBlock.** LVS refused every rppd ("no EXTBlock (111/0), so it is no device"), because Magic's GDS output leaves that layer out for its own resistors. The script now sets the EXTBlock rectangles as mask hints, which Magic writes into its GDS. Magic saves that property empty in the .mag, so the script writes the values into the saved file itself.

**Tap under the resistor heads.** When the plates moved inward, the vss taps beside the switch lay under the heads of the off-bias resistors, and Magic's extraction of the drawing ran for 12 minutes without ending before it was stopped. The taps moved to 2.0 um from the switch centre, 0.31 um clear of the resistors' EXTBlock (EXTB.c), and the code line crosses them on Metal3.

**First DRC run.** The kit's deck found the n-well 0.2 um from the inverters' N+ diffusion (NW.d, 0.31), Metal2 and Metal3 pads under the minimum area of 0.144 um2 at single vias (M2.d, M3.d) and a Metal1 sliver where the vss rail met the taps (M1.a). The n-well ends 0.5 um from the N+ diffusion, vias that stand alone are 0.38 um, and the rail covers the taps.

**Code line on the a side.** The code line reaches the switch past the a plate and the a collector, and couples 0.43 fF to a against 0.30 fF to b in each unit (extraction of a single row), about 0.6 fF more on tankp than on tankn with every unit off. A matching stub on the b side would balance it at the cost of that much more on tankn. Still open.

## Closed loop

**Repeated unit devices made the loop too slow to simulate.** The tail DAC and varactor were drawn as repeated unit instances, 122 devices in the oscillator alone, and the whole deck ran at 4.1 s of CPU for each ns, which put 1.2 us at 82 minutes. Parallel units of one bit or segment are one device with its width and finger count scaled, 44 devices in the oscillator. The shared diffusions of the merged devices raised every band by about 1 %.

**Pump enable dumped charge into vctrl.** cp_en pulled the pump's mirror gates off, and after enable the sink came back well before the 3.6 pF source gate did. The collapsed switch nodes then shared charge with vctrl on every pulse, and vctrl fell 95 mV in 40 ns. The enable now holds the detector in reset, so both pump currents keep flowing in the idle branch while the loop is open.

**Preset phase error missed by 164 ps.** The reference's first edge was placed from a separate free run of the whole deck, but a reference toggling from time zero changed the time steps during the oscillator's start-up and moved its phase. The reference is held low until the preset edge, so the free run and the lock run are the same deck until then, and the first phase error is within 1 ps of the 50 ps aimed at.

**Whole-deck lock run over the CPU budget.** The 0.8 us lock run took 2425 to 2914 s of CPU at the three corners on one machine, and on another the typical run had not finished after 81 minutes, so the bench timed out and its rows went unmeasured. The whole deck now runs at the typical corner alone, with KLU and 0.34 us of lock run, and takes 1437 s of CPU with its two free runs. The phase error is within 4 ps of its final value when the last 20 reference cycles start. In the CI run of commit 28b7be7 the phase error of that run was under 12 ps from 140 ns on, so the lock run was cut again to 0.24 us, which judges the cycles from 140 to 240 ns: `signoff sim` of the loop bench at tt then read 7.1 ps of phase error (worst 10.2 ps) and 47 ppm, against 50 ps and 200 ppm, and 1009 s of CPU for the whole-deck runs (1230 s for the bench). At the slow and fast corners the lock row comes from a settling run with the fitted oscillator and dividers and from ten transistor reference cycles started in lock.

**Spent preset tries went unnoticed.** After its third free run missed the tolerance, the bench moved vtune once more and started the lock run from a phase that no free run had shown. The bench now stops with an error when its tries are spent.

**Fitted feedback half a period off.** The fitted oscillator's phase node has only a capacitor and a 1e15 ohm leak to ground, so the operating point set it from a femtoamp of deviation current, and the first feedback edge came 2.4 ns early instead of 50 ps late. The node is held at zero by an .ic, and the first phase error is now within 2 ps of the 50 ps aimed at.

**Repeated time stamps in the fitted run.** ngspice takes steps under 1e-14 s at the reference's breakpoints, which wrdata prints as equal times at 1 us, and the edge search refused the table. The bench drops samples whose printed time does not advance.

**Whole deck slower than the oscillator bench.** At the same band and vtune the whole deck runs about 0.45 % below the oscillator bench, mostly from the 8 fF tank wires in pll_analog that the oscillator bench does not carry. The fitted oscillator follows its bench as the specification asks, so the ten transistor cycles need a second free run to bring the preset within 1000 ppm.

**Preset read while the oscillator still drifts.** The whole deck's free-run frequency is still moving when the preset reads it: at tt it is 633 ppm above its settled value at 1 to 2 ns, about 240 ppm above over 4 to 8 ns, and drifting at -10 ppm/ns at 15 ns, as the amplitude settles and vtune moves from 0.668 to 0.664 V. The free run now stops at 12 ns instead of 16 ns and the lock run continues from it, so the preset reads 6 to 12 ns and the lock run starts about 100 ppm lower than before. The loop bench at tt then reads a phase error of 10.9 ps (worst 14.8 ps) and 64 ppm over the last 20 cycles instead of 7.1 ps and 47 ppm, against 50 ps and 200 ppm (signoff sim, schematic). The first free run misses the 300 ppm tolerance at every corner, because the oscillator bench reads its frequency during start-up and carries no tank wires, and costs 50 to 60 s of CPU a corner.

**Band searched at one tail code and run at another.** The loop bench searched the band and control voltage at tail code 31 and then ran the loop at the calibrated code (19 at tt), where the smaller swing moves the varactor's mean capacitance. The fitted oscillator sat 0.9 % below 6.4 GHz at the searched voltage, so the settling run did not settle in 0.45 us at any corner (locked_settling 0, 155 ps and 814 ppm at tt), and the whole-deck preset spent its tries moving vtune from 0.52 to 0.80 V and started the lock run 887 ppm off, which left lock_typical at 0 (205 ppm over the last 20 cycles) in that signoff run. The bench now calibrates the tail at mid code first, as the logic does, and searches the band at that code. The preset accepts a free run within 300 ppm, and after its first try it takes the gain from its last two free runs. At the slow corner the settling run then ended 6.2 ps and 0.5 ppm off, and the ten transistor cycles counted 32 every cycle with a correction of the right sign.

**Transistor loop faster than the model.** After a 250 ps phase step the fitted loop with transistor detector, pump and filter overshoots to 1.41 of the step at the typical and slow corners and 1.31 at the fast corner, and at the first two it rings with a period of 40 to 57 reference cycles, while the model peaks at 1.16 to 1.19 and barely rings. The first reading, at the first servo's pulsed current of 83 uA, was 38.8 % at the slow corner, and with the cascoded servo the signoff run of commit 9f43b45 read 31.2 % at tt, 25.8 % at slow and 36.0 % at fast against 20 %.

Every figure that the model takes agrees with the transistor run, so the model and the comparison are not the cause. In a rerun of that fitted run at the typical corner with the pump's output current and internal nodes saved (schematic), the filter's charge from its node voltages and the fitted values matches the integrated pump current within 0.1 fC over the whole response. The first three cycles after the step deliver 121 to 124 uA per unit of up-minus-down width at the pump's inputs, against the pulsed reading of 124 uA (99 to 105 uA against 106 uA at the slow corner). The model takes the fitted oscillator's own gain at the settled control voltage, the stand-in divider's ratio of 32 and the filter values fitted to the filter's AC response with its varactor load. Adding the detector's delay to the model moves the figure by 0.2 % or less.

The cause is the pump's servo, which works at the loop's own frequencies. The pulsed reading holds vctrl with a source, but in the loop vctrl rises 76 mV in the 11 cycles after the step. The replica node, with its 4 pF and the 12 pF zero network, falls up to 56 mV behind it while it rises and stays up to 89 mV above it while it falls, and the servo moves the source gate over 37 mV to follow. The source current then departs from the sink current, and the difference reaches vctrl for the width of every up pulse, reset overlap included. Eleven cycles after the step the charge of that cycle matches an up current of 166 uA against a down current of 124 uA, and the charge per cycle stays near 30 fC while the phase error falls from 250 to 80 ps. The pump thus adds charge in step with the rate of change of vctrl, so the loop answers faster and loses damping. Trial runs of the same fitted deck (schematic, model with the detector's delay) show it. The as-drawn rows are the loop bench runs of commit d513d4c.

| Pump in the fitted run | Corner | model_error_pct | Pump current after the step | Pulsed reading | Source gate swing |
|---|---|---|---|---|---|
| as drawn (xcc 5 pF) | tt | 31.1 % | 159 uA | 124 uA | 37 mV |
| as drawn | slow | 25.6 % | 127 uA | 106 uA | 35 mV |
| as drawn | fast | 36.0 % | 193 uA | 146 uA | 34 mV |
| source gate held at its lock voltage by a source | tt | 10.4 % | 130 uA | 124 uA | 0 |
| source gate held | slow | 8.9 % | 112 uA | 106 uA | 0 |
| source gate held | fast | 11.3 % | 133 uA | 146 uA | 0 |
| xcc raised to 50 pF | tt | 8.0 % | 116 uA | 124 uA | 8 mV |
| 1/16 output mirrors, xcc 20 pF, xrz 30 kohm (attempt 5, loop bench) | slow | 10.9 % | 101 uA | 107 uA | 1.0 mV |
| 1/16 output mirrors, xcc 20 pF, xrz 30 kohm (attempt 5, loop bench) | fast | 11.1 % | 122 uA | 146 uA | 2.5 mV |

With the servo held or slowed, the model's step response fits best at 0.90 to 1.00 times the pulsed pump current (in steps of 0.05), so the pulsed reading is right for a pump whose current does not follow vctrl. The loop bench now also prints icp_step_ua, the slope of the filter's charge per reference cycle against that cycle's phase error over the response, beside icp_ua, and pump_gate_swing_mv, the source gate's swing after the step.

Attempt 4, with the detector's delay counted in the model and no change to the blocks, reads 31.1 % at tt, 25.6 % at slow and 36.0 % at fast (loop bench runs of commit d513d4c, schematic). Still open in the pump. The servo needs a bandwidth well below the loop's own (its zero at 1.9 MHz now lies inside it), or a replica node that follows vctrl without moving the source current (the buffer proposed in the note on lone pulses under Charge pump and detector), and the pfdcp and model rows must then be run again. The model bench's bandwidth and phase margin use the same ideal pump, so until then they overstate the transistor loop's damping and understate its speed.

Attempt 5 slows the servo by a factor of about ten. Each diode load of the two input pairs is 16 units of its output device, so only 1/16 of the pair's signal current reaches pgate, xcc is 20 pF and xrz is 30 kohm, which puts the zero with xcz at 440 kHz. With both switches idle, vctrl held by a source and the servo broken at the source gate (AC run of the pump alone, typical corner, schematic), the servo now crosses over at 0.77, 0.80 and 0.40 MHz with 41, 45 and 64 deg of phase margin at 0.3, 0.6 and 0.9 V. As drawn before it crossed at 7.7, 8.1 and 5.3 MHz with 21, 22 and 38 deg. The crossover is below the loop's bandwidth of 2 to 4.4 MHz but not yet under the 200 kHz that would keep the servo out of the loop's response altogether. xcc takes 116 um square (13,500 um2) against 58 um square before, so it adds about 10,100 um2, where the 50 pF of the trial above would take 183 um square. The wider diodes and the longer xrz add under 300 um2. In the same deck's operating point vrep sits 1.4, 1.5 and 3.2 mV above vctrl at 0.3, 0.6 and 0.9 V, against 0.6, 0.7 and 1.3 mV before.

The runs of attempt 5 (schematic) are listed below. The loop bench took 788 s of CPU at the slow corner and 806 s at the fast corner, and the pfdcp bench 1245 s at the typical corner.

| Bench | Corner | Row | Figure |
|---|---|---|---|
| loop | slow | model_agreement | 10.9 % (icp_step_ua 101 against icp_ua 107, source gate swing 1.0 mV) |
| loop | slow | lock | met, settled phase error 2.3 ps |
| loop | fast | model_agreement | 11.1 % (icp_step_ua 122 against icp_ua 146, source gate swing 2.5 mV) |
| loop | fast | lock | met, settled phase error -6.9 ps |
| pfdcp | tt | phase_error | -0.30, -0.45 and -2.27 ps at 0.3, 0.6 and 0.9 V |
| pfdcp | tt | phase_error_mismatch | -15.85 to +20.50 ps at 0.3 V (mean +2.3 ps, sigma 6.1 ps), -10.78 to +13.30 ps at 0.6 V, -13.16 to +12.94 ps at 0.9 V |
| pfdcp | tt | spur | -98.2, -89.0 and -89.2 dBc (ripple 21, 53 and 77 uV) |

The slower servo still settles within the pfdcp bench's 8 cycles. In the first steady run at 0.9 V the net charge per cycle falls from 417 to 289 aC over the ten cycles, by 4 to 5 aC a cycle at the two counted cycles, and its steps shrink by about 0.8 a cycle, so about 20 aC (0.15 ps) of drift is left. At the zero-charge offset the run holds -8 aC a cycle from the second cycle on. The ripple is two to three times that of attempt 3, still 47 dB inside the spur row. With the 1.48 nH coil and the new hold level merged beside it, the signoff run that CI made on commit 28b7be7 (schematic) reads model_agreement of 11.8 % at tt, 12.7 % at slow and 12.6 % at fast, so the row is met. The same run reads phase_error of -2.27 to +5.54 ps over every corner and control voltage, and phase_error_mismatch at tt of -22.3 to +24.2 ps at 0.3 V, -15.4 to +15.4 ps at 0.6 V and -19.9 to +16.8 ps at 0.9 V, so the margin of the mismatch row at 0.3 V is now under 1 ps. The mismatch samples are drawn at tt only in a signoff run and were not run at the slow corner with this pump.

**Whole signoff run over its CPU budget.** The CI run of commit 28b7be7, held to two cores, took 11343 s of user CPU (190 minutes) against the 180 minutes budgeted for a whole signoff run. The loop bench takes about 3100 s over its three corners, the pfdcp bench about 2600 s with its 60 mismatch samples at tt and the nine runs of its fault, the model bench about 2200 s with the three runs of its fault, the outclk bench about 1800 s and the vco bench about 1600 s (single-bench runs beside other work, schematic). The vco bench was cut from about 1240 to 500 to 590 s a corner by KLU and by running at the calibrated tail code. Two more cuts followed: the whole-deck lock run at tt from 0.34 to 0.24 us (1752 to 1230 s of CPU for the loop bench at tt, `signoff sim` on the work machine), and the pfdcp bench no longer runs the oscillator and ripple runs of the spur where the pump finds no zero of its net charge inside +-150 ps, as in every run of the replica fault (about 66 s of the 85 s of such a run): without a steady state the loop has no reference spur to read, so spur_dbc is left out and the spur row fails for want of a figure. The CI run of commit 54cffb8, held to two cores with no other work on the machine, then took 10807 s of user and 52 s of system CPU, 181 minutes, still one over the budget. A bench's CPU time grows with the other runs on the machine (the loop bench at tt took 1230 s alone, 1461 s beside one other run in that CI run and 1560 s beside more), so the budget needs more margin than this. The next cuts are listed here; against the CI run of commit 54cffb8 they moved the static phase error by at most 0.04 ps and its mismatch bound by 0.1 ps, while the vco bench's divider start moved tuning_headroom and band_overlap and the shorter free run moved the tt lock figures (both noted under Oscillator and Closed loop). Each command bench prints its own CPU time, and `.ci/run` sums it by bench against the allocation of the architecture (Benches); the outclk deck runs with KLU; the model bench walks the bands from one operating point and runs a shorter detector run; the loop bench continues its lock and ten-cycle runs from the accepted free run in one ngspice session (free run 16 to 12 ns, step response 0.6 to 0.25 us); the pfdcp bench's pump runs settle four cycles and count one; the vco and startup benches search the divider from one operating point, calibrate the tail with KLU and start the post-divider in /1. Measured one corner at a time while they were made, the benches summed to about 142 CPU minutes. The CI run of commit 26b2601, held to two cores with no other work on the machine, took 11133 s of user and 57 s of system CPU, 186.5 minutes: loop 49.2, outclk 33.7, vco 32.4, model 19.0 and its fault 16.1, startup 13.8, pfdcp 9.8 and its samples 10.4 minutes, each 5 to 46 % more than in the single-corner runs. Against the allocation of 150 minutes, outclk (15), vco (18), loop (40), model and its fault (12 each) and startup (9) were over. After the round of cuts below, the CI run of commit fef941f, held to two cores, took 8658 s of user and 47 s of system CPU, 145.1 minutes and 83 minutes of wall time, within the budget; outclk, vco, model and its fault are still over their allocations.

**Cuts that moved the figures.** The next round of cuts was tried one bench at a time with `signoff sim` at one corner beside other runs, and the cuts below were dropped because they moved a figure. Continuing one oscillator transient across control voltages read 0.25 % low 3 ns after each step, because the varactor gates follow the control voltage through their 31 kohm feeds, and continuing it across bands read 0.43 to 0.69 % high, because a bank switch that turns on conducts only after its nodes discharge through 52 kohm. Both would need about 25 ns of settling a point, more than a restart from the operating point, so every vco bench point still restarts. Stopping the vco bench's runs at 2.6 ns instead of 3 ns moved tuning_headroom at slow from -0.204 to -0.057 %, because band 3 at the hold voltage at 105 C and 1.14 V sits 0.004 % under 6.24 GHz at 3 ns and 0.0015 % over it at 2.6 ns while the frequency still falls about 0.01 %/ns. Events six divide-by-4 periods apart in the outclk bench instead of nine lowered min_pulse_ratio from 0.439 to 0.416 at tt and from 0.451 to 0.407 at fast, because the narrowest pulse of a change depends on how long the incoming path has been off. A 4 ns injection settle in the model bench moved the fitted charge kick by 26 %, and a 1.4 to 2.0 ns read of the band walk and profile moved the 6.4 GHz setting by 1.2 mV and oscillator_isf_ps by 10 %. A 0.3 us settling run in the loop bench left the fast corner still settling (model_error about 15.3 % instead of 12.6 %), and a shorter divider run had not converged (2 to 3 ps at 12 ns, up to 39 ps at 6 ns at slow). KLU changed the startup bench's AC results (resonance 5.8637 to 5.8688 GHz, gm_margin 1.6985 to 1.7088), so it is used there only in transients. A 12 to 8.5 ns start-up transient moved swing_final by 2.2 %. Neither itl4 = 40 nor bypass changed a count, because the rejected points come from the truncation-error check and the PSP devices are never bypassed.

**Cuts kept in that round.** The amplitude search at mid code starts at code 18 and steps out from it, and the band search for a target starts at a band near the answer (1 at the calibrated code, 2 at code 31), so each finds the binary search's answer in two or three runs instead of five. The startup bench predicts its next amplitude try from the swing of the first one and runs its tries and the hold run in one ngspice session. The loop bench's whole deck and divider deck go straight to source stepping for the operating point (about 200 iterations instead of about 4000 of gmin stepping), and the ten-cycle run stops where the window that pairs the last reference edge closes. The vco bench reuses its window runs for the drift end that is the corner's own temperature and supply, the outclk transient ends two divide-by-4 periods after its last event, and the pfdcp bench solves its pump decks and gain run with KLU (kvco moved by up to 1.3 %, spur_dbc by up to 0.12 dB, phase_error by under 1e-5 ps). The loop bench's source stepping lands the post-divider's flip-flops in another state where gmin stepping had won, which moved lock_typical's phase error from 10.94 to 11.01 ps at tt.

**Two-core run over its wall time again.** The CI run of commit 34c1ff9, held to two cores, was still rerunning the filter fault's model bench after 118 minutes. Its growth over the run of commit 73b7374 (183.5 CPU minutes, 107 minutes of wall time) came from the noise estimate at 200 steps a cycle, about 8 CPU minutes at slow that the fault's rerun repeats, the loop bench's longer step window and the flow bench. The model bench's tuning runs and its injection transient were then moved to KLU (Model, solver noise), which took the bench from 516 to 430 s at tt and from 915 to 752 s at slow in `signoff sim` runs made one corner at a time beside one other run. The CI run of commit 9293afa, held to two cores with no other work on the machine, still took 8020 s of wall time and 232.0 CPU minutes: the model bench read 488, 905 and 548 s, and the unchanged benches from 9 % less to 15 % more than in the run of commit 34c1ff9. Its faults took 1729 s of wall time, because the filter fault reruns the model bench at slow, tt and fast one after another on one core while the other core idles, so the model bench's time counts about one and a half times in the wall time. Still open (cpu_budget in `signoff/pending`, against the allocation of the architecture, which asks for redesigned runs rather than solver options).

**Noise runs in the model bench and its fault's rerun.** The jitter rows read model.jitter_ps, so the noise runs stayed in the model bench at slow and the filter fault's rerun repeated them. The locked limits now read jitter.jitter_ps at slow, so the noise runs moved to the jitter bench, which signoff runs at slow alone because its rows name only that corner, and the model bench runs no noise at any corner. The jitter bench builds the model bench's nominal loop with the model bench's own functions from 11 ngspice runs where the model bench makes 18, and read jitter_ps 0.982269 ps, as the model bench with its noise runs did on commit e56ace7 at the same time (`signoff sim` on commit 55336e5, model). It took 1218 s of CPU against 1458 s for that model bench. The model bench then took 865, 764 and 924 s at tt, slow and fast, and the filter fault's rerun of it, on a patched copy one corner after another, 2180 s, with phase_margin 26.7 to 30.0 deg. These runs shared the machine with other work, on which the model bench at slow took 1.61 times its 905 s in the CI run of commit 9293afa, so the jitter bench, the model bench and the fault's rerun are all still over their allocations (cpu_budget).

**Request phases of the outclk bench drift.** The bench spaces its three rounds a third of a divide-by-4 period apart at 6.4 GHz, while the oscillator runs at 6.388 GHz at tt, so the request falls at 0.98, 0.82 and 0.56 of the output period for the change from /1 to /2 instead of a third apart. A schedule that reads the divide-by-4 clock before each round and shifts the stimulus spreads the rounds evenly, but it came with the shorter event spacing above and was not kept. The bench of commit e5fab76 drives the post-divider from a source at exactly 6.4 GHz, so its requests step by a quarter of a tank period from round to round.

**Model bench reads its bands while the post-divider leaves its start mode.** The model bench's oscillator runs do not start the post-divider in /1, and at tt its flip-flops leave the start mode at about 2.2 ns and pull the tank about 5 MHz lower. With the /1 start the frequency is flat from 1.2 ns, but kvco_max then moved by 1.3 %, bandwidth_max by 1.45 %, the 6.4 GHz setting by 22 mV and amplitude_error from 19.9 to 18.5 % at tt, so it goes with the model bench's move to the calibrated tail code.

**Stale pending row failed the CI run.** The slowed servo met model_agreement at every corner in the CI run of commit 28b7be7, but its pending row was still listed, and signoff fails a pending row under which nothing fails, so that run ended SIGNOFF FAIL. The row was dropped in the next commit. A pending row is now dropped as soon as a bench run meets it at every corner, before the CI run.

**Whole-deck run judged while the phase step's slow mode still moved.** A 50 ps lead alone excites the closed-loop pole near the zero (0.33 MHz at tt with the loop that the bench measured). In the model the error crosses zero near 100 ns, reaches -9.8 ps at 150 ns and averages -6.2 ps over the judged cycles, and settling within 1 ps would take about 1 us. C1 now starts at the offset that the model's state space gives for a start with no part in that mode. The offset counts the 16.5 ns that the pump idles before the first edge and the preset's read of the lock voltage over 6 to 12 ns (-2.54 mV at tt). From the run's own start the model reads -0.13 ps over the judged cycles, and the bench prints the largest difference from it as deck_model_error_ps (`signoff sim` of the loop bench at tt, commit 4be29d2, schematic and model).

**The whole deck's oscillator still drifts through the lock run.** The run at tt of commit 4be29d2 read 11.6 ps (worst 14.4 ps) and 48 ppm, and 13.3 ps from the model at most. vtune ended 8.4 mV above the lock voltage that the preset read, a fall of about 400 ppm after the read. An 80 ns free run at the same codes (a trial deck outside signoff, tt, schematic) fell from -857 ppm at 6 to 10 ns to -1339 ppm at 78 to 80 ns, while the swing settled from 0.609 to 0.585 V and the varactor gates recovered through their 31 kohm feeds. The pump charges C1 to follow the drift, which holds the error near +10 ps well past 0.24 us, so a longer run would not help. Still open: the free run must start the varactor gates and the swing at their running levels, because a free run of about 60 ns would cost about 200 s of CPU for each preset try.

**Ten transistor cycles started outside the lock criterion.** The cycles' preset accepted the whole deck's 300 ppm, so at slow the cycles started 252 ppm off and averaged 53.8 ps. Their preset now accepts 100 ppm with four tries. At slow the second try read 3.95 ppm, and the cycles counted 32 each with a correction of the right sign and a mean error of 46.8 ps (`signoff sim` of the loop bench at slow, commit 77895d4, schematic).

**A session hid ngspice's load warnings.** ngspice 45 reports an initial condition on a missing node as it loads or resets a deck, and the session never checked that output for it, so the startup bench's guard could not fire. Every session command now fails on that warning.

**The phase step was followed for 0.25 us.** At slow the model's response to the 250 ps step peaks at 200 to 255 ns, so the comparison ended soon after the peak and never saw the transistor loop's first trough. The fitted run now follows the step for three peak times of the model loop of the run's own gain, pump current and filter, rounded up to whole reference cycles, and the bench prints the peak time and the window. That loop peaks at 0.181 us at slow, so the window there is 0.545 us (CI run of commit 34c1ff9), while the model bench's own loop peaks at 0.255 us. The comparison with the model bench's own loop, measured in the loop bench with the model bench's code, read 17.5 % at slow and 13.8 % at fast against 10.3 and 12.0 % (loop bench on commit e48306a, extracted bank against model), but its block runs took the bench from 567 to 1100 s at slow and from 681 to 1241 s at fast, which would put the two-core CI run over its wall time, so it waits until those runs can be shared with the model bench.

## Control logic

Figures are from the logic bench, an Icarus run around the behavioural analog model.

**Amplitude calibration never started.** The sequencer raised the calibration's start in the last cycle of the start-up wait, when the same wait state also held the calibration idle, and the idle reset won. Every case stopped at tail code 31 with the pump never enabled. The idle reset now applies only without a start.

**Pump enabled one cycle before the last band code.** hold and cp_en were computed from the sequencer's next state, while the band output is registered once more after the search, so the loop started for one cycle on the last trial band. hold and cp_en now follow the present state.

**Watchdog late by three cycles.** lol rose 19 fb_half cycles after the last clk_logic edge with the reference stopped, because the synchroniser and the edge register delay each toggle by three fb_half cycles. The idle limit is shortened by those three cycles, and lol now rises 16 cycles after the last edge.


**A control write on the div_req toggle.** A div_sel write that landed in the cycle after the start-up wait, when its div_req toggle was due, changed div_sel on the edge that toggled div_req, so the post-divider could capture either mode. A control write now restarts the two-cycle wait and holds back a toggle due in that cycle. The logic bench writes div_sel on every cycle from 30 to 40 after reset and after a recal and checks each capture at the toggle edge (commit b3c60e2).

**Window and margin read live.** The band search read the window select and the amplitude calibration read the margin straight from the search register, so a write during a calibration changed them halfway, and a margin written before a recal was latched only after the calibration had used the old one. Both are now taken once, at the end of the start-up wait.

**Lock held after a recal.** lock stayed high for two cycles after a recal, until cp_en fell, and the tail returned to full scale only in the third cycle of the wait. The recal pulse now disables the lock detector and returns the tail at once, so lock falls at the first edge and the tail is at 31 from the second cycle of the wait.

## Model

**Least bandwidth under 2 MHz.** The model bench reads a least closed-loop bandwidth of 1.67 MHz at the typical corner (band 11 at 0.9 V) and 1.24 MHz at the slow corner (band 8 at 0.9 V), against 2 MHz. The fast corner reads 2.18 MHz. The greatest bandwidth is 2.83, 2.86 and 3.19 MHz, so the spread is 1.7 at the typical corner and 2.3 at the slow corner. The oscillator gain runs from 256 to 431 MHz/V at the typical corner and from 200 to 459 MHz/V at the slow corner over the bands and control voltages that lock, against the frequency plan's ±12 %, and the gain at the top of the window in the slowest locking band sets the least bandwidth. The attempts before the fix given under Loop filter (R1 16 kohm with the cascoded servo):

| Attempt | Least bandwidth | Why it fell short |
|---|---|---|
| Gain from four points a band (0.3, 0.5, 0.7, 0.9 V), typical corner | 1.70 MHz | the gain in 0.7 to 0.9 V of band 10 is 261 MHz/V; this grid also took 288 s of CPU, over the bench's 4 minutes |
| Gain from the window ends of every band and the five-point shape of the 6.4 GHz band, typical and slow corners | 1.67 and 1.24 MHz | the same gain spread; the shape borrowed from the 6.4 GHz band predicts the slowest band's mid-window frequency within 0.7 % of its span |
| Pump current scaled in the model alone (the netlists unchanged), at the gain extremes of each corner | 1.65 times: 2.74, 2.00 and 3.56 MHz at tt, slow and fast, greatest 5.35 MHz at fast | the slow corner needs at least 1.65 times and the fast corner at most 1.55 times, so no pump current or R1 meets both rows at every corner while the gain spreads over 200 to 459 MHz/V |

**Amplitude prediction 28 to 31 % low.** The class-C expansion gives a differential tank amplitude of 0.40 V at the typical corner (band 5, 0.6 V, tail code 31) against 0.58 V from the oscillator transient, and 0.48 V against 0.66 V at the slow corner. The cores run at a gm over drain current of about 15 /V, in moderate inversion, where the square law behind eq. 3.2 to 3.7 with beta taken from gm^2 / (2 I0) understates the current's large-signal swing. The ratio gm0^2 / gmc^2 is about 1.5, at the edge of cut-off, where the amplitude depends most steeply on beta. The large-signal limit of the same expansion, Vm = 2 I0 / gmc, gives 0.60 and 0.69 V, within 5 % of the transients, so the cores' current behaves more like narrow pulses than the square law allows. The printed figure stays on the full expansion. Still open; this is a stretch row.

**Detector reset overlap of 150 to 280 ps.** The detector run of the model bench, with reference and feedback in phase at 195 MHz, reads a reset overlap of 204 ps at the typical corner, 284 ps at the slow corner and 151 ps at the fast corner, with a delay of 238, 326 and 175 ps from the reference pin to the up switch. The first detector read 461 and 654 ps. The model counts the delay in the phase margin and the overlap in the acquisition.

**Pump held on misread the servoed pump.** The model bench held the pump's switches up or down in a DC sweep of vctrl. With the servoed pump the replica node then got only one current and the servo drove the source to its limit, so the sweep read 1.3 to 1.45 mA up and 107 uA down at the slow corner and the acquisition never settled. The bench now runs the detector and pump deck of the pfdcp bench with vctrl held by a source at 0.3, 0.45, 0.6, 0.75 and 0.9 V, the feedback 300 ps late for five cycles and then 300 ps early for five, and counts the last two of each. The up and down currents are solved together from the charge per cycle and the widths of up and dn at the pump's inputs, so that the model's pulses with their reset overlap give the same charge.

| Corner | Up current | Down current | Least bandwidth | Lock time |
|---|---|---|---|---|
| tt | 80 to 117 uA | 71 to 98 uA | 1.27 MHz | 8.00 us |
| slow | 64 to 93 uA | 63 to 77 uA | 0.94 MHz | 10.09 us |
| fast | 99 to 141 uA | 92 to 125 uA | 1.65 MHz | 7.57 us |

The charge per cycle grew by up to 10 % from one lone pulse to the next, because the idle side pulled vrep off vctrl and the servo followed. The lower pump gain took the least bandwidth further from 2 MHz (it read 1.67 and 1.24 MHz with the held pump at tt and slow) and the lock time at the slow corner to 10.09 us against 10 us.

With the 4 pF hold capacitor on vrep (Charge pump and detector, lone pulses), the model bench at the slow corner reads 101 to 109 uA up and 95 to 104 uA down, a lock time of 8.07 us and a least bandwidth of 1.40 MHz (band 4 at 0.9 V, oscillator gain 151 to 267 MHz/V over the locking bands), for 540 s of CPU. The typical and fast corners were not rerun with this pump. The least bandwidth stays open for the oscillator gain's spread.

**Acquisition model too slow with a matrix exponential per interval.** The first acquisition run took 26 s of CPU for 600 reference cycles, because each uneven interval between detector events needed its own matrix exponential. The propagation is a Taylor series on powers of the state matrix stored for each pump current, which gives the same phase errors at 1.5 s for eight runs of 1500 cycles.

**Solver noise in the model bench's oscillator runs.** The tuning runs carry about 40 kHz of numerical noise, about 0.5 % of bandwidth_min, and the pushing run about 6 %, about 0.02 ps of jitter. KLU in the tuning runs moved bandwidth_min at the typical corner from 2.501 to 2.489 MHz, and KLU in the pushing run moved the pushing gain from 2.373 to 2.237 MHz, so the model bench keeps the default solver there. The impulse-sensitivity cross-check (oscillator_isf_ps) follows the swing's settling and reads 0.478 ps with kicks from 6.6 ns against 0.069 ps when they start at 8.6 ns. No fix is made. Under the two-core CPU bound the tuning runs and the injection transient now run with KLU (the pushing run and the .noise decks keep the default solver). `signoff sim` of the model bench, one corner a run on commit 621360b against the CI run of commit 34c1ff9 (extracted bank): at tt the bench took 430 s instead of 516 s, with bandwidth_min 2.491 against 2.501 MHz, bandwidth_max 4.166 against 4.174 MHz and phase_margin 55.72 against 55.67 deg; at slow it took 752 s instead of 915 s, with bandwidth_min 2.042 against 2.086 MHz, phase_margin 54.55 against 54.45 deg, the tone gains within 2 % and jitter 0.982 against 1.049 ps, most of that through the pushing run (27.0 against 28.7 MHz/mA), which kept its solver and moved with the 0.08 mV shift of its setting. Rerunning the slow corner's profile deck of that CI run with and without KLU moved one point, band 2 at 0.75 V, by 438 kHz and the others by 6 to 46 kHz, so the tuning runs carry solver noise of up to about 2 % of bandwidth_min at slow whichever solver runs them, and that row's margin there (2.1 % with KLU, 4.3 % without) is of the same size.

## Noise

**No noise analysis on the oscillator deck.** The oscillator's shared circuit carries a .save list for its transients, and with it ngspice ran no .noise at all ("no data saved for Noise analysis"). The noise deck drops the .save lines.

**Tone gains differ above and below the carrier.** At the slow corner the source-node tone 100 MHz above the carrier gave 5.8e10 rad Hz/A and the one 150 MHz below gave 8.1e10, and the tank tones 2.0e11 and 3.8e11. At these offsets some amplitude modulation is left, and the varactor and device capacitances convert it to phase with opposite signs on the two sides. The two sides are combined as a power mean, which the kick sensitivity predicts (as c1 / 4 pi) to within 18 % at every corner (ratio 0.83 to 0.92).

**Low-order phase trend.** The amplitude still settles by about 1 % per ns after 2 ns and the carrier drifts with it. With a third-order trend and three cycles left out after each kick, the fit left 1.7 fs of residual timing at the slow corner and 10.7 fs at the fast corner, where the kick sensitivity's first harmonic moved from 5.8e10 to 9.2e10 rad Hz/A (as c1 / 4 pi) between third and sixth order. A sixth-order trend with four cycles left out leaves 0.65 fs at the slow corner. An eighth-order trend starts to absorb the 100 MHz tone (its gain rose by 35 %), so the order is kept at six.

**Amplitude still settling at the typical corner.** After 2 ns the tank swing at the typical corner was still falling from 0.65 to 0.51 V, which it reaches at about 8 ns, and even the sixth-order trend left 4.1 fs of residual timing there. The tones and kicks now start after 6 ns.

**Time step of the injection transient.** With the sixth-order trend, 100 steps a cycle moved the source-node tone gain by 1 % and the kick sensitivity's first harmonic by 8 % against 50 steps. Against 400 steps a cycle at slow, 200 steps moved the tone gains by up to 6.0 % and the kick harmonics by up to 2.5 %, and 100 steps by up to 65 % (injection runs of `scripts/noise_sources.py --steps` from the slow-corner model run of commit c7b7c43, model). The transient now runs at 200 steps a cycle, as the architecture asks. The pair does not agree within 2 %, so no lower count is used, and 400 steps would add about 290 CPU s to the jitter bench. `make noise-steps` repeats the pair.

**Wide detector pulses set the pump's share.** The pump's noise flows only while its currents are switched to vctrl. With reference and feedback in phase, the edge deck reads up and down pulses of 542 and 651 ps at the slow corner, three times the reset overlap of about 200 ps that the architecture allows, so the pump is the largest source (0.28 ps at slow). The pump's white noise density is proportional to the pulse width and its flicker to the square of it, so the pump figure falls once the overlap is cut.

**The tail's reference mirror dominates the oscillator.** The tail gate line (xrr and xcr in vco) filters the reference mirror's noise only above about 150 MHz, with the tail's own gate capacitance. At the slow corner the gate line carries 41 nV/rtHz at 1 MHz, mostly flicker, which the tail's 19 mS turns into 0.78 nA/rtHz on each source node, twenty times the tail's own channel noise. It reaches both cores alike, so it moves the phase only through the low-frequency sensitivity. Taken through the 200 MHz tone's gain, it gave 1.17 ps of the oscillator's 1.18 ps at the slow corner, 1.33 ps at the typical and 2.08 ps at the fast corner, which would miss the stretch row and leave little of the 1.5 ps. Still open in the oscillator; a gate-line filter corner well below 1 MHz would take most of it out.

**Low-frequency sensitivity depends on how it is read.** The source node's low-frequency gain from the 200 MHz tone was 2.3 times (slow) to 17 times (fast) what the kicks' mean sensitivity (c0) predicts, while the two agree within 20 % beside the carrier. A settled run at tail codes 31 and 30 moves the slow-corner frequency by 1.0 MHz for one 80 uA unit on each side (12.8 MHz/mA, 33.2 at typical and 30.8 at fast). The tone read for both sides together gives 4.8, 2.7 and 4.0 times that, and the kicks 2.0, 0.46 and 0.24 times. Both short readings see only the first nanoseconds of the swing's settling, which pulls the frequency back. The mirror's share is therefore taken from the settled pushing, which holds for offsets below the settling's own bandwidth of a few tens of MHz, and gives 0.24 ps at slow, 0.50 ps at typical and 0.52 ps at fast.

**Flicker through the 200 MHz tone.** The flicker of the cores and the tail reached the phase through the gain of a 200 MHz tone at the source node, which sees only the first nanoseconds of the swing's settling. It now goes through one side's share of the settled pushing at the calibrated tail code (19 at slow), which the model bench read as 4.92 MHz for one tail code step there (28.7 MHz/mA). The slow-corner jitter rose from 0.52 to 1.05 ps, 1.01 ps of it from the oscillator, and the free-running phase noise at 1 MHz from -96.8 to -89.6 dBc/Hz (model bench at slow, commit 06e5a76, model). The tones and the device noise are still taken at code 31, where the mirror carries 31 tail units rather than 19, so the mirror's part is probably about 4 dB pessimistic. A gate-line filter corner well below 1 MHz remains the fix for the mirror.

## Behavioural view

**The view hung at time zero.** With rst_n low from the start, the post-divider's reset never saw a falling edge, so its select stayed unknown and the output clock's half period came out as zero, which looped for ever. An unknown select now gives the /1 half period.

**The first lock-time comparison was off by 2.8 us.** At the typical tank the search ended on band 8 or 9, whose error at vhold is within 2e-4, and the analog model counted that as locked, so the view settled at pump enable (5.24 us against the model's 8.03 us). The view now times the settling from the band's own error with a first-order loop, and its typical case runs the recount of code 0 that the model's lock time assumes.
