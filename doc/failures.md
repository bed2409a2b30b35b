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

**No start-up margin at the reset codes.** The first cut read a gm margin of 0.83 to 1.05 at band 15, 0.3 V and tail code 31. Its tank lost 2.90 mS differential at slow and -40 C (coil 1.84, cores 0.45, varactor 0.45, bank 0.12, divider inputs 0.03), and one Colpitts core can give at most w C1 C2 / (2 (C1 + C2)), about 1.2 times that. The op point showed why the cores cost so much: at slow and 105 C the source node sees gmb of 4.2 mS, a core gds of 3.0 mS at l = 0.13u and a tail gds of 2.7 mS, because the tail sat at 0.34 V. Still open at 1.49 to 1.50 at slow, 1.71 to 1.72 at tt and 1.92 to 1.97 at fast, against 2. Attempts, each run on the startup bench at slow, -40 and 105 C:

1. Cores 400u at l = 0.25u, tail units of 125 uA at l = 0.5u, C2/C1 near 1.8, the tank common mode at 0.8 vdd for tail headroom and the varactor at l = 0.13u: 1.63 at both ends, band 15 at 5.80 GHz. Core and varactor loss fell to 0.44 and 0.23 mS, but the fine range fell to 1.5 % at slow.
2. Cores 520u with C1 smaller to keep its total: 1.70, but band 15 fell to 5.59 GHz, because the gate-drain overlap (0.37 fF/um) sits straight on the tank, and the top band would then miss band_high at slow. Not kept.
3. The varactor widened 1.38 times at l = 0.13u to win back the fine range: 1.49 at both ends at slow. This is the present design. The coil alone takes 1.88 mS at band 15, so the rest of the tank must lose under about 0.3 mS, with cores that need near 60 mS each, for a margin of 2 at this coil.

**Coil current after a large kick.** The oscillator runs start from an initial condition on the tank ends, and the operating point then carries the kick's voltage across the coil as a dc current (about 11 mA for the usual 30 mV a side). A 0.1 V kick rang the tank to 1.8 V peaks, and the peak detector held a false amp_ok for several ns, so the amplitude search ended at code 0. The amplitude runs use the usual kick and settle 6 ns, and the start-up transient uses a tenth of it.

**div2_cml does not divide at slow and -40 C.** With the input at 0.25 V a side, the CML latches toggle but the CML-to-CMOS chain loses the swing: an reaches 0.43 to 0.75 V, bn 0.34 to 0.70 V and cn only 0.70 to 1.17 V, so clk_div2 stays low. The self-biased inverters sit near threshold at the trip point (Vtn + |Vtp| is close to 1.14 V cold), where their gm is small. A wider third stage (4u NMOS) and stages three times wider did not help, and the wider one broke the operating point. The startup bench prints hold_ratio = 0 there. Still open.

**Swing hold at fast and -40 C.** The amplitude search at 105 C ends at tail code 14, which gives band 15 only 0.33 V of swing at -40 C against the 0.35 V that div2_cml needs there, a hold_ratio of 0.95. The tail reference rises with temperature, so a code found hot gives less current cold. The margin code of 2 is not enough for this, and a flat tail reference or a larger margin code would be the fix. Still open.

**Tuning headroom.** The vco bench reads headroom_pct of -1.16 % at tt, -0.76 % at slow and -1.64 % at fast, against at least 0.3 %. The fixed-code drift over -40 to 105 C and 1.14 to 1.26 V is 0.30 % at tt, 0.09 % at slow and 0.82 % at fast, so the miss comes mostly from the fine range (1.89, 1.78 and 1.95 %, where the plan needs about 3.2 % at slow). At tail code 31 the tank swings 0.76 to 1.4 V differential, and a swing that large averages the varactor's C-V curve flat. Attempts, on the vco bench:

1. The varactor at l = 0.13u and the first-cut width (to lower its loss for start-up): fine range 1.50 % and 184 MHz/V at slow, against 2.95 % before.
2. The varactor widened 1.38 times at l = 0.13u: 1.78 % and 237 MHz/V at slow, 1.89 % and 258 MHz/V at tt. More width lowers the start-up margin and the top band, which is 6.473 GHz at slow against the 6.45 GHz of band_high.

The supply-independent segment bias, the flat tail reference and a vhold that follows the drift have not been tried. Still open.

**Core current follows temperature.** ib_vco from the beta multiplier rises with temperature, so the cores run 1.97 mA each at -40 C and 3.51 mA at 105 C at the fast corner, 7 mA in all against a budget of 4 mA, and cold is the worst start-up case. Still open.

**Gain hump over the window.** The segment bias can't go above vdd, so the top of the window sees only the tail of the vdd segment's C-V curve, and the gain departs from its mean by 24 to 32 % against the 12 % of the frequency plan. Still open.

## Closed loop

**Repeated unit devices made the loop too slow to simulate.** The tail DAC and varactor were drawn as repeated unit instances, 122 devices in the oscillator alone, and the whole deck ran at 4.1 s of CPU for each ns, which put 1.2 us at 82 minutes. Parallel units of one bit or segment are one device with its width and finger count scaled, 44 devices in the oscillator. The shared diffusions of the merged devices raised every band by about 1 %.

**Pump enable dumped charge into vctrl.** cp_en pulled the pump's mirror gates off, and after enable the sink came back well before the 3.6 pF source gate did. The collapsed switch nodes then shared charge with vctrl on every pulse, and vctrl fell 95 mV in 40 ns. The enable now holds the detector in reset, so both pump currents keep flowing in the idle branch while the loop is open.

**Preset phase error missed by 164 ps.** The reference's first edge was placed from a separate free run of the whole deck, but a reference toggling from time zero changed the time steps during the oscillator's start-up and moved its phase. The reference is held low until the preset edge, so the free run and the lock run are the same deck until then, and the first phase error is within 1 ps of the 50 ps aimed at.
