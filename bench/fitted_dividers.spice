.subckt fitted_dividers phase fb vdd vss f0=6.4e9 n=32 delay=0 sharpness=60

* rising fb edge n cycles apart, delay after the oscillator's rising zero crossing
* sharpness 60 gives about 30 ps edges at 200 MHz, like the transistor divider's output stage
bfb fb vss v=v(vdd, vss) / 2 * (1 + tanh({sharpness} * sin(6.283185307179586 * ({f0} * (time - {delay}) + v(phase)) / {n})))
.ends fitted_dividers
