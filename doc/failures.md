# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic simulation in ngspice unless stated.

## Loop filter

**Crossover below target at the first filter values.** R1 of 8 kohm with C1 of 53 pF gave a crossover of 1.655 MHz and a closed-loop bandwidth of 2.73 MHz in the model at 350 MHz/V, not 1.9 and 3.1 MHz. Icp R1 Kvco / N was about 17 % short. The filter is sized by `model.design` from the measured oscillator gain instead of the first hand values.

**A large C3 costs phase margin.** C3 = C2/2 gave 57.9 deg against 59.8 deg for C2/4 in the model. C3 is C2/4, and the varactor's capacitance on vtune counts as part of it.

## Bias

**Slow start-up.** The start-up device let go as soon as the NMOS gate crossed threshold, and the core crept up over about 1.5 us on 5 pF of mirror gates. The kick now pulls the PMOS gates to vss, and its sense device is a full copy of the diode, so it lets go only near the operating point. The core settles within 0.5 us at every corner.

**Start-up left on at the fast corner.** The sense node sat at 0.36 V, so the start-up stayed partly on. The pull-up is weaker (l = 10u) and the sense device is full size.

**V/R start-up stuck on.** Its pull-down was stronger than the copy of the branch current, and ib_cp read 31 uA. The pull-down is biased from the core's gate and the copy is larger.

## Charge pump and detector

**Sink current drifts with vctrl.** The sink changed about 10 % between 0.3 and 0.9 V even at L = 4u, from drain-induced barrier lowering. The sink, its reference and the source-side copy are cascoded.

**Weak steering switches.** 2u and 4u switches dropped 0.1 to 0.3 V with their sources near vctrl. The switches are 10u (NMOS) and 20u (PMOS).

**Both PMOS switches off at the crossing.** The up/upb crossing sat at mid-rail, psrc jumped and a 330 uA spike reached vctrl. The up drivers fall fast and rise slowly, and the dn drivers rise fast and fall slowly, so one switch of each pair is always on.

**Static phase error at the window ends.** The pfdcp bench reads a zero-charge offset of -35.3 ps at 0.3 V at the typical corner, +67.6 ps at 0.9 V at the slow corner and -35.9 ps at 0.3 V at the fast corner, over the 25 ps limit. The replica amplifier's offset (18 to 43 mV), the unmatched capacitance on the switch-side nodes and 0.22 V of source headroom at 1.14 V cause it. Still open.

**Pump charge arrives after the pulse.** Each cycle the pump sinks about 5 fC around the pulse and returns it over about 2 ns, which leaves a sawtooth of 37 to 72 uV on vtune. The spur still reads -81 to -83 dBc, so it is not fixed.

## Dividers and output

**NMOS tail under the clock pair (div2_cml).** At the slow corner the tank common mode left about 0.1 V for the tail, which sat in triode at half current, and the latch gain fell below 1. The tail is a PMOS mirror above the loads and the clock pair goes straight to vss. The same change went into postdiv.

**CML-to-CMOS gain of about 1 (div2_cml).** At the slow corner both inverter devices sat near threshold at the trip point, so clk_div2 never reached the rails. The first stage is wider against its load and the second stage is biased at its trip point by a resistor.

**Reset flops (postdiv).** The master latch was reset through a NOR, so Q went to 1 after reset release while the select clock was stopped at the slow corner. The master is forced through a NAND on rst_n, and the slow select clock has long-L stages biased at their trip points.

**Alternate fb periods of 4996 and 5004 ps (div_tspc).** The fb_half stage loaded the fb predriver differently in its two states. That stage has its own clock buffer, and the period spread is 0.5 ps.

**Outbuf tail in triode.** The low input common mode from postdiv left the tail near 0.14 V, at 3.8 mA instead of 5 mA. A self-cascode reference runs its unit device at about the tail's voltage, for 4.6 mA at the typical corner.

**Mode-switch runts (postdiv).** The outclk bench reads a shortest pulse of 0.175 of the faster mode's half period at the typical corner (/1 to /4), 0.209 at the slow corner (reset from /4) and 0.411 at the fast corner (reset from /4), against 0.75. The short pulses are runts only 5 to 100 mV past zero. The output mux passes through a state with every branch off, where postp equals postn, and the select flops are clocked through a delayed inverter chain, so the moment of the swap moves against the divider outputs with corner. The asynchronous reset swaps branches at a random phase. Still open; each branch must be disabled and enabled on its own clock while that clock is low, with the output held at a defined level during the swap, and the reset must take the same path.

**The /4 output decays at the fast corner.** After a change to /4 the low level falls from -223 mV to about -50 mV and the high level to +123 mV within about 10 ns. The cause is not found; the second stage's latches at -40 C are the first suspect.

## Oscillator

**Colpitts did not start with small C1 and C2.** With about 0.2 pF of C1 and C2 in series the divider's negative conductance is capped near w Cs / 2 once gm approaches w (C1 + C2). C1 is about 0.68 pF and C2 about 0.76 pF, and the cores were narrowed from 640u to 360u to take their gate-drain overlap off the tank.

**Low varactor Q.** rfmode=1 devices at l = 0.3 to 0.5u had a Q of 2 to 9 at 6.4 GHz. The units are l = 0.18u with 2 um fingers, for a Q of about 26 to 40.

**Narrow bank switches.** 5 um switches were 172 ohm at the slow corner and cost 0.8 mS per side at band 15, so the low bands would not start. The switches are 12u with ng=4 (72 ohm).

**Long off-bias resistors.** 190 um of rppd added about 9 fF to each switch node and cut the band step. They are 100 um (52 kohm).

**No start-up margin at the reset codes.** The startup bench reads a gm margin of 0.83 to 1.05 at band 15, 0.3 V and tail code 31 over every corner and both temperature ends, against the 2 of the specification. One Colpitts core can give at most w C1 C2 / (2 (C1 + C2)) of negative conductance, about 3.4 mS across the tank with these C1 and C2, while the tank loses about 3.0 mS (1.7 mS in the coil, 0.4 mS in the varactor at 0.3 V, the rest in the cores' own gmb and gds and the bank). A margin of 2 needs about 65 mS of gm per core at the typical corner, twice the present 31 mS, which stays below the gm at which the negative conductance falls off again. Still open; it needs more core current at the start-up code and a tail DAC to match.

**Core current follows temperature.** ib_vco from the beta multiplier rises with temperature, so the cores run 1.97 mA each at -40 C and 3.51 mA at 105 C at the fast corner, 7 mA in all against a budget of 4 mA, and cold is the worst start-up case. Still open.

**Gain hump over the window.** The segment bias can't go above vdd, so the top of the window sees only the tail of the vdd segment's C-V curve, and the gain departs from its mean by 24 to 32 % against the 12 % of the frequency plan. Still open.

## Closed loop

**Repeated unit devices made the loop too slow to simulate.** The tail DAC and varactor were drawn as repeated unit instances, 122 devices in the oscillator alone, and the whole deck ran at 4.1 s of CPU for each ns, which put 1.2 us at 82 minutes. Parallel units of one bit or segment are one device with its width and finger count scaled, 44 devices in the oscillator. The shared diffusions of the merged devices raised every band by about 1 %.

**Pump enable dumped charge into vctrl.** cp_en pulled the pump's mirror gates off, and after enable the sink came back well before the 3.6 pF source gate did. The collapsed switch nodes then shared charge with vctrl on every pulse, and vctrl fell 95 mV in 40 ns. The enable now holds the detector in reset, so both pump currents keep flowing in the idle branch while the loop is open.

**Preset phase error missed by 164 ps.** The reference's first edge was placed from a separate free run of the whole deck, but a reference toggling from time zero changed the time steps during the oscillator's start-up and moved its phase. The reference is held low until the preset edge, so the free run and the lock run are the same deck until then, and the first phase error is within 1 ps of the 50 ps aimed at.

**Whole-deck lock run over the CPU budget.** The 0.8 us lock run took 2425 to 2914 s of CPU at the three corners on one machine, and on another the typical run had not finished after 81 minutes, so the bench timed out and its rows went unmeasured. The whole deck now runs at the typical corner alone, with KLU and 0.34 us of lock run, and takes 1437 s of CPU with its two free runs. The phase error is within 4 ps of its final value when the last 20 reference cycles start. At the slow and fast corners the lock row comes from a settling run with the fitted oscillator and dividers and from ten transistor reference cycles started in lock.

**Spent preset tries went unnoticed.** After its third free run missed the tolerance, the bench moved vtune once more and started the lock run from a phase that no free run had shown. The bench now stops with an error when its tries are spent.

**Fitted feedback half a period off.** The fitted oscillator's phase node has only a capacitor and a 1e15 ohm leak to ground, so the operating point set it from a femtoamp of deviation current, and the first feedback edge came 2.4 ns early instead of 50 ps late. The node is held at zero by an .ic, and the first phase error is now within 2 ps of the 50 ps aimed at.

**Repeated time stamps in the fitted run.** ngspice takes steps under 1e-14 s at the reference's breakpoints, which wrdata prints as equal times at 1 us, and the edge search refused the table. The bench drops samples whose printed time does not advance.

**Whole deck slower than the oscillator bench.** At the same band and vtune the whole deck runs about 0.45 % below the oscillator bench, mostly from the 8 fF tank wires in pll_analog that the oscillator bench does not carry. The fitted oscillator follows its bench as the specification asks, so the ten transistor cycles need a second free run to bring the preset within 1000 ppm.
