bias currents, vhold and start-up into diode stand-ins
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.option method=trap
.include ../spice/bias.spice

* supply ramps from 0 V
vdd vdd 0 pwl(0 0 100n {vsup})
xb ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd 0 bias

* consumer diode stand-ins
vs1 ib_vco d1 0
vs2 ib_div d2 0
vs3 ib_post d3 0
vs4 ib_out d4 0
vs5 ib_peak d5 0
vs6 ib_cp d6 0
xd1 d1 d1 0 0 sg13_lv_nmos w=4u l=1u
xd2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u
xd3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u
xd4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u
xd5 d5 d5 0 0 sg13_lv_nmos w=1u l=1u
xd6 d6 d6 0 0 sg13_lv_nmos w=1u l=1u

* hold switch load, 60 pF behind 2 kohm
xrh vhold nh 0 rppd w=2u l=15u b=0
ch nh 0 60p

.control
set num_threads=1
tran 1n 4u
meas tran ivco find i(vs1) at=4u
meas tran idiv find i(vs2) at=4u
meas tran ipost find i(vs3) at=4u
meas tran iout find i(vs4) at=4u
meas tran ipeak find i(vs5) at=4u
meas tran icp find i(vs6) at=4u
meas tran vhold_v find v(vhold) at=4u
meas tran isup avg i(vdd) from=3.5u to=4u
meas tran ivco_early find i(vs1) at=500n
meas tran tsettle when v(nh)=0.5
let ib_vco_ua = ivco*1e6
let ib_div_ua = idiv*1e6
let ib_post_ua = ipost*1e6
let ib_out_ua = iout*1e6
let ib_peak_ua = ipeak*1e6
let ib_cp_ua = icp*1e6
let idd_ua = -isup*1e6
let start_ratio = ivco_early/ivco
let hold_0v5_us = (tsettle-100n)*1e6
print ib_vco_ua ib_div_ua ib_post_ua ib_out_ua ib_peak_ua ib_cp_ua idd_ua vhold_v start_ratio hold_0v5_us
.endc
.end
