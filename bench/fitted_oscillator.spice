.subckt fitted_oscillator vtune phase vss f0=6.4e9 v0=0.6 k1=350e6 k2=0

* phase deviation from f0 * time, in oscillator cycles
* the f0 * time part is added by the dividers, because a node that carries thousands of cycles
* would be held only to ngspice's relative tolerance
bfreq vss phase i={1n} * ({k1} * (v(vtune) - {v0}) + {k2} * (v(vtune) - {v0}) * (v(vtune) - {v0}))
cphase phase vss 1n
rphase phase vss 1e15
.ends fitted_oscillator
