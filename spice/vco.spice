.subckt vco tankp tankn ctap vtune tail0 tail1 tail2 tail3 tail4 ib_vco vdd vss

* colpitts cores
xm1 vdd tankp sp vss sg13_lv_nmos w=400u l=0.25u ng=40 $ 44 mS at slow 105 C, l=0.25u for less gds, wider puts more overlap on the tank
xc1p tankp sp cap_cmim w=9u l=9u $ c1 about 0.6 pF with cgs, most of it is the core's own
xc2p sp vss cap_cmim w=21u l=21u $ c2 about 1.1 pF with the tail drains, c2/c1 near 1.8 keeps the source loss off the tank
xm2 vdd tankn sn vss sg13_lv_nmos w=400u l=0.25u ng=40 $ 44 mS at slow 105 C, l=0.25u for less gds, wider puts more overlap on the tank
xc1n tankn sn cap_cmim w=9u l=9u $ c1 about 0.6 pF with cgs, most of it is the core's own
xc2n sn vss cap_cmim w=21u l=21u $ c2 about 1.1 pF with the tail drains, c2/c1 near 1.8 keeps the source loss off the tank

* gate bias
xrb1 vdd ctap vss rppd w=1u l=7.68u b=0 $ ctap at 0.8 vdd, more tail headroom while div2_cml still switches
xrb2 ctap vss vss rppd w=1u l=30.72u b=0 $ 30 uA divider
xcb1 ctap vss cap_cmim w=30u l=30u $ keeps the common mode quiet at 2f0
xcb2 ctap vss cap_cmim w=30u l=30u $ keeps the common mode quiet at 2f0

* tail reference
xmr0 ib_vco ib_vco vss vss sg13_lv_nmos w=16u l=0.5u ng=2 $ 100 uA reference, a dac unit is 1.25 times its width
xrr ib_vco nbias vss rppd w=1u l=4u b=0 $ with xcr filters the gate line
xcr nbias vss cap_cmim w=10u l=10u $ with xrr filters the gate line

* tail code switches
xi0p tailb0 tail0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xi0n tailb0 tail0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xs0n nbias tail0 g0 vss sg13_lv_nmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs0p nbias tailb0 g0 vdd sg13_lv_pmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs0d g0 tailb0 vss vss sg13_lv_nmos w=1u l=0.13u $ holds an unused bit off
xi1p tailb1 tail1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xi1n tailb1 tail1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xs1n nbias tail1 g1 vss sg13_lv_nmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs1p nbias tailb1 g1 vdd sg13_lv_pmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs1d g1 tailb1 vss vss sg13_lv_nmos w=1u l=0.13u $ holds an unused bit off
xi2p tailb2 tail2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xi2n tailb2 tail2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xs2n nbias tail2 g2 vss sg13_lv_nmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs2p nbias tailb2 g2 vdd sg13_lv_pmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs2d g2 tailb2 vss vss sg13_lv_nmos w=1u l=0.13u $ holds an unused bit off
xi3p tailb3 tail3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xi3n tailb3 tail3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xs3n nbias tail3 g3 vss sg13_lv_nmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs3p nbias tailb3 g3 vdd sg13_lv_pmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs3d g3 tailb3 vss vss sg13_lv_nmos w=1u l=0.13u $ holds an unused bit off
xi4p tailb4 tail4 vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control
xi4n tailb4 tail4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xs4n nbias tail4 g4 vss sg13_lv_nmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs4p nbias tailb4 g4 vdd sg13_lv_pmos w=2u l=0.13u $ gate switching keeps the tail headroom
xs4d g4 tailb4 vss vss sg13_lv_nmos w=1u l=0.13u $ holds an unused bit off

* tail dac
xt0p sp g0 vss vss sg13_lv_nmos w=20u l=0.5u ng=2 $ bit 0, one 125 uA unit
xt0n sn g0 vss vss sg13_lv_nmos w=20u l=0.5u ng=2 $ bit 0, one 125 uA unit
xt1p sp g1 vss vss sg13_lv_nmos w=40u l=0.5u ng=4 $ bit 1, two 125 uA units
xt1n sn g1 vss vss sg13_lv_nmos w=40u l=0.5u ng=4 $ bit 1, two 125 uA units
xt2p sp g2 vss vss sg13_lv_nmos w=80u l=0.5u ng=8 $ bit 2, four 125 uA units
xt2n sn g2 vss vss sg13_lv_nmos w=80u l=0.5u ng=8 $ bit 2, four 125 uA units
xt3p sp g3 vss vss sg13_lv_nmos w=160u l=0.5u ng=16 $ bit 3, eight 125 uA units
xt3n sn g3 vss vss sg13_lv_nmos w=160u l=0.5u ng=16 $ bit 3, eight 125 uA units
xt4p sp g4 vss vss sg13_lv_nmos w=320u l=0.5u ng=32 $ bit 4, sixteen 125 uA units
xt4n sn g4 vss vss sg13_lv_nmos w=320u l=0.5u ng=32 $ bit 4, sixteen 125 uA units

* varactor bias ladder
xrl0 vdd lad15 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl1 lad15 lad14 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl2 lad14 lad13 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl3 lad13 lad12 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl4 lad12 lad11 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl5 lad11 lad10 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl6 lad10 lad9 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl7 lad9 lad8 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl8 lad8 lad7 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl9 lad7 lad6 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl10 lad6 lad5 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl11 lad5 lad4 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl12 lad4 lad3 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl13 lad3 lad2 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl14 lad2 lad1 vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd
xrl15 lad1 vss vss rppd w=1u l=20u b=0 $ 16 equal steps of vdd

* varactor segment at vdd
xccp0 tankp vgp0 cap_cmim w=20u l=20u $ dc block, four or more times the segment
xrvp0 vdd vgp0 vss rppd w=0.5u l=60u b=0 $ 31 kohm keeps the tank loss small
xvp0 vtune vgp0 vtune vss sg13_lv_nmos w=84u l=0.13u ng=14 rfmode=1 $ fourteen 6u units, l=0.13u about halves the channel loss of l=0.18u at equal capacitance
xccn0 tankn vgn0 cap_cmim w=20u l=20u $ dc block, four or more times the segment
xrvn0 vdd vgn0 vss rppd w=0.5u l=60u b=0 $ 31 kohm keeps the tank loss small
xvn0 vtune vgn0 vtune vss sg13_lv_nmos w=84u l=0.13u ng=14 rfmode=1 $ fourteen 6u units, l=0.13u about halves the channel loss of l=0.18u at equal capacitance

* varactor segment at 12/16 vdd
xccp1 tankp vgp1 cap_cmim w=20u l=20u $ dc block, four or more times the segment
xrvp1 lad12 vgp1 vss rppd w=0.5u l=60u b=0 $ 31 kohm keeps the tank loss small
xvp1 vtune vgp1 vtune vss sg13_lv_nmos w=18u l=0.13u ng=3 rfmode=1 $ three 6u units, l=0.13u about halves the channel loss of l=0.18u at equal capacitance
xccn1 tankn vgn1 cap_cmim w=20u l=20u $ dc block, four or more times the segment
xrvn1 lad12 vgn1 vss rppd w=0.5u l=60u b=0 $ 31 kohm keeps the tank loss small
xvn1 vtune vgn1 vtune vss sg13_lv_nmos w=18u l=0.13u ng=3 rfmode=1 $ three 6u units, l=0.13u about halves the channel loss of l=0.18u at equal capacitance

* varactor segment at 11/16 vdd
xccp2 tankp vgp2 cap_cmim w=20u l=20u $ dc block, four or more times the segment
xrvp2 lad11 vgp2 vss rppd w=0.5u l=60u b=0 $ 31 kohm keeps the tank loss small
xvp2 vtune vgp2 vtune vss sg13_lv_nmos w=24u l=0.13u ng=4 rfmode=1 $ four 6u units, l=0.13u about halves the channel loss of l=0.18u at equal capacitance
xccn2 tankn vgn2 cap_cmim w=20u l=20u $ dc block, four or more times the segment
xrvn2 lad11 vgn2 vss rppd w=0.5u l=60u b=0 $ 31 kohm keeps the tank loss small
xvn2 vtune vgn2 vtune vss sg13_lv_nmos w=24u l=0.13u ng=4 rfmode=1 $ four 6u units, l=0.13u about halves the channel loss of l=0.18u at equal capacitance
.ends vco
