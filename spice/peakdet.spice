.subckt peakdet tankp tankn amp_ok ib_peak vdd vss

* bias mirror
xmb ib_peak ib_peak vss vss sg13_lv_nmos w=2u l=1u $ takes the 20 uA reference
xmsp pk ib_peak vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 40 uA bleed, 16 mV droop per half cycle on xcpk
xmsr rep ib_peak vss vss sg13_lv_nmos w=4u l=1u ng=2 $ replica bleed, same as the detector
xmst tail ib_peak vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 80 uA comparator tail

* peak detector
xmdp vdd tankp pk vss sg13_lv_nmos w=2u l=0.13u $ under 5 fF on the tank
xmdn vdd tankn pk vss sg13_lv_nmos w=2u l=0.13u $ under 5 fF on the tank
xcpk pk vss cap_cmim w=12u l=12u $ holds the peak between the two half cycles

* swing target
xrt1 vdd tap vss rppd w=1u l=2.35u b=0 $ trip near 0.25 V peak per side, the least that div2_cml can use at the slowest band
xrt2 tap vss vss rppd w=1u l=47.65u b=0 $ 0.95 vdd, 0.15 vdd over the tank common mode, because the detector node follows only about 60 % of the swing
xmdr vdd tap rep vss sg13_lv_nmos w=2u l=0.13u $ replica of one detector device
xcrep rep vss cap_cmim w=12u l=12u $ matches the detector node

* comparator
xmi1 o1 pk tail vss sg13_lv_nmos w=4u l=0.5u ng=2 $ input pair, long enough for a few mV offset
xmi2 o2 rep tail vss sg13_lv_nmos w=4u l=0.5u ng=2 $ input pair, long enough for a few mV offset
xml1 o1 o1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ mirror load
xml2 o2 o1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ mirror load

* output
xmo1p ob o2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores a full swing
xmo1n ob o2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ restores a full swing
xmo2p amp_ok ob vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the synchroniser input
xmo2n amp_ok ob vss vss sg13_lv_nmos w=1u l=0.13u $ drives the synchroniser input
.ends peakdet
