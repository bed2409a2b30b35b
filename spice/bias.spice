.subckt bias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd vss

* beta multiplier core
xmn1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u $ long l for matching to xmn2
xmn2 pgate ngate nres vss sg13_lv_nmos w=8u l=2u ng=4 $ four units of xmn1
xr1 nres vss vss rppd w=1u l=48u b=0 $ sets 10 uA per branch
xmp1 ngate pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ unit mirror, 10 uA
xmp2 pgate pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ unit mirror, 10 uA

* core start-up
xms1 sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u $ weak pull-up, about 1 uA
xms2 sense ngate vss vss sg13_lv_nmos w=2u l=2u $ copy of xmn1, outruns xms1 only near the operating point
xms3 pgate sense vss vss sg13_lv_nmos w=1u l=0.13u $ pulls the mirror gates down, off once sense falls

* reference outputs
xmo1 ib_vco pgate vdd vdd sg13_lv_pmos w=120u l=2u ng=20 $ ten units, 100 uA
xmo2 ib_div pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=10 $ five units, 50 uA
xmo3 ib_post pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=10 $ five units, 50 uA
xmo4 ib_out pgate vdd vdd sg13_lv_pmos w=60u l=2u ng=10 $ five units, 50 uA
xmo5 ib_peak pgate vdd vdd sg13_lv_pmos w=24u l=2u ng=4 $ two units, 20 uA

* divider for vref
xrd1 vdd ntap vss rppd w=1u l=70u b=0 $ 30 uA chain
xrd2 ntap vref vss rppd w=1u l=45u b=0 $ kept apart from xrd1, so the end resistance and vref stay as they were
xrd3 vref vss vss rppd w=1u l=38u b=0

* hold level
xrh1 vdd vhold vss rppd w=1u l=55u b=0 $ with xrh2 a 0.52 vdd tap of 7.5 kohm
xrh2 vhold vss vss rppd w=1u l=60u b=0 $ with xrh1 a 0.52 vdd tap of 7.5 kohm
xmh vhold ngate vss vss sg13_lv_nmos w=2u l=2u $ copy of xmn1, its current rises with temperature and pulls vhold down 0.3 mV/K to follow the tank

* pump current from vref across rppd
xmv1 vgate vgate vref vss sg13_lv_nmos w=1u l=2u $ one fifth of xmv2 so its source current barely loads vref
xmv2 vpgate vgate vres vss sg13_lv_nmos w=5u l=2u ng=2 $ same density as xmv1, so vres follows vref
xr2 vres vss vss rppd w=1u l=101u b=0 $ 12.5 uA at vref of 0.3 V
xmv3 vgate vpgate vdd vdd sg13_lv_pmos w=3u l=2u $ one fifth of xmv4
xmv4 vpgate vpgate vdd vdd sg13_lv_pmos w=15u l=2u ng=2 $ 12.5 uA
xmv5 ib_cp vpgate vdd vdd sg13_lv_pmos w=30u l=2u ng=4 $ twice xmv4, 25 uA

* pump branch start-up
xms4 vsense vpgate vdd vdd sg13_lv_pmos w=3u l=2u $ small copy of the branch current
xms5 vsense ngate vss vss sg13_lv_nmos w=0.5u l=4u $ an eighth of the core current, under the copy
xms6 vss vsense vpgate vdd sg13_lv_pmos w=1u l=0.5u $ pulls vpgate down until the copy lifts vsense
.ends bias
