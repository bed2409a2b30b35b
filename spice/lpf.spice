.subckt lpf vctrl vtune vss

* values to retune from the measured oscillator gain
.param r1_len=123.4u c1_side=47.2u c2_side=23.5u r3_len=19.3u c3_side=18.3u

* zero resistor and main capacitor
xr1 vctrl nzero vss rppd w=2u l={r1_len} b=0 $ 16 kohm, so the least oscillator gain still crosses near 1.5 MHz, tracks the pump's own rppd
xc1a nzero vss cap_cmim w={c1_side} l={c1_side} $ one of ten equal squares, 33.5 pF in all
xc1b nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1c nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1d nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1e nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1f nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1g nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1h nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1i nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1
xc1j nzero vss cap_cmim w={c1_side} l={c1_side} $ one tenth of c1

* ripple capacitor
xc2 vctrl vss cap_cmim w={c2_side} l={c2_side} $ c1 / 40, keeps its pole well above the crossover at the greatest gain

* third pole
xr3 vctrl vtune vss rppd w=1u l={r3_len} b=0 $ 5 kohm
xc3 vtune vss cap_cmim w={c3_side} l={c3_side} $ 0.5 pF, with about 0.3 pF of varactor puts the pole at about 40 MHz
.ends lpf
