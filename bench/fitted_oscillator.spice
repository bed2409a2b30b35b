.subckt fitted_oscillator vtune phase vss f0=6.4e9 v0=0.6 k1=350e6 k2=0

* phase deviation in oscillator cycles
* only the deviation from f0 * time is integrated, and the dividers add f0 * time, because a node
* that carried thousands of cycles would be held only to ngspice's relative tolerance.
* the node floats at the operating point, so the deck must hold it at 0 with an .ic
bfreq vss phase i={1n} * ({k1} * (v(vtune) - {v0}) + {k2} * (v(vtune) - {v0}) * (v(vtune) - {v0}))
cphase phase vss 1n
rphase phase vss 1e15
.ends fitted_oscillator
