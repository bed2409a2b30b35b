detector, pump and filter with two reference-like clocks and a set phase offset
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 vstart=0.6 offset=0
.option method=trap
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/lpf.spice

vdd vdd 0 {vsup}

* bias with diode stand-ins on the unused outputs
xb ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias
xd1 ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u
xd2 ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u
xd3 ib_post ib_post 0 0 sg13_lv_nmos w=2u l=1u
xd4 ib_out ib_out 0 0 sg13_lv_nmos w=2u l=1u
xd5 ib_peak ib_peak 0 0 sg13_lv_nmos w=1u l=1u

* clocks through rppd source resistors, fb later than ref by offset
vref refs 0 pulse(0 {vsup} 1n 50p 50p 2.45n 5n)
vfb fbs 0 pulse(0 {vsup} {1n+offset} 50p 50p 2.45n 5n)
xrs1 refs ref_in 0 rppd w=4u l=3u b=0
xrs2 fbs fb 0 rppd w=4u l=3u b=0

* detector, pump and filter, with the pump enabled after the operating point
xp ref_in fb cp_en up upb dn dnb ref_buf vdd 0 pfd
xcl ref_buf 0 cap_cmim w=2.6u l=2.6u
ven cp_en 0 pwl(0 0 0.5n 0 0.55n {vsup})
vho hold 0 0
xc up upb dn dnb hold vcp vhold ib_cp vdd 0 cp
vm vcp vctrl 0
xl vctrl vtune 0 lpf

* large capacitor holds vctrl for the measurement
cbig vctrl 0 2n
.ic v(vctrl)={vstart} v(xl.nzero)={vstart} v(vtune)={vstart}

.control
set num_threads=1
tran 2p 26n
meas tran q integ i(vm) from=20.5n to=25.5n
meas tran width trig v(up) val=0.6 td=20.5n rise=1 targ v(up) val=0.6 td=20.5n fall=1
meas tran isup avg i(vdd) from=20.5n to=25.5n
meas tran vrep find v(xc.vrep) at=21n
meas tran vct find v(vctrl) at=21n
let charge_fc = q*1e15
let pulse_ps = width*1e12
let idd_ua = -isup*1e6
let replica_offset_mv = (vrep-vct)*1e3
print charge_fc pulse_ps idd_ua replica_offset_mv
.endc
.end
