capacitor bank alone, differential admittance at 6.4 GHz with every unit on and every unit off

.param vcm={0.8*vdd}
vsupply vdd 0 {vdd}

* Each tank end sits at the oscillator's common mode behind an rppd feed, as the coil's centre tap
* holds it, and the drive rides on the feeds. The bank's own current is read through zero-volt probes
* at its pins, so the feeds' conductance is not counted.

* every unit on
vonp drive_on_p 0 dc {vcm} ac 0.5
vonn drive_on_n 0 dc {vcm} ac 0.5 180
xfonp drive_on_p on_p 0 rppd w=0.5u l=20u b=0
xfonn drive_on_n on_n 0 rppd w=0.5u l=20u b=0
vpon_p on_p on_tankp 0
vpon_n on_n on_tankn 0
xon on_tankp on_tankn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vco_bank

* every unit off
voffp drive_off_p 0 dc {vcm} ac 0.5
voffn drive_off_n 0 dc {vcm} ac 0.5 180
xfoffp drive_off_p off_p 0 rppd w=0.5u l=20u b=0
xfoffn drive_off_n off_n 0 rppd w=0.5u l=20u b=0
vpoff_p off_p off_tankp 0
vpoff_n off_n off_tankn 0
xoff off_tankp off_tankn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vco_bank

.control
set num_threads=1
ac lin 1 6.4e9 6.4e9
let w = 2*pi*6.4e9
let yon = (i(vpon_p) - i(vpon_n)) / (2*(v(on_tankp) - v(on_tankn)))
let yoff = (i(vpoff_p) - i(vpoff_n)) / (2*(v(off_tankp) - v(off_tankn)))
let loss = real(yon)*1e3
let loss_off = real(yoff)*1e3
let c_on = imag(yon)/w*1e15
let c_off = imag(yoff)/w*1e15
let step = (c_on - c_off)/15
echo "loss_ms = $&loss"
echo "loss_off_ms = $&loss_off"
echo "c_on_ff = $&c_on"
echo "c_off_ff = $&c_off"
echo "band_step_ff = $&step"
.endc
.end
