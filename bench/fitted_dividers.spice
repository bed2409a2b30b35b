.subckt fitted_dividers phase fb vdd vss f0=6.4e9 n=32 delay=0 sharpness=60

* fb rises every n cycles, delay after the oscillator's rising zero crossing
* sharpness 60 gives edges of about 30 ps at 200 MHz, as the divider's own output stage does
bfb fb vss v=v(vdd, vss) / 2 * (1 + tanh({sharpness} * sin(6.283185307179586 * ({f0} * (time - {delay}) + v(phase)) / {n})))
.ends fitted_dividers
