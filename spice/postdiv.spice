.subckt postdiv tankp tankn div_sel0 div_sel1 div_req rst_n postp postn ib_post vdd vss

* bias
* the tail current sources sit above the loads, because a tank common mode of 0.75 v leaves
* no headroom for an nmos tail under the clock pair at the slow corner
xmb ib_post ib_post vss vss sg13_lv_nmos w=4u l=0.3u ng=2 $ 50 uA reference diode
xmrn pbias ib_post vss vss sg13_lv_nmos w=4u l=0.3u ng=2 $ 1:1 copy into the pmos diode
xmrp pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 $ 50 uA pmos diode
xmtam topam pbias vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 $ 10 units for 0.5 mA
xmtas topas pbias vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 $ 10 units for 0.5 mA
xmtbm topbm pbias vdd vdd sg13_lv_pmos w=24u l=0.3u ng=12 $ 6 units for 0.3 mA
xmtbs topbs pbias vdd vdd sg13_lv_pmos w=24u l=0.3u ng=12 $ 6 units for 0.3 mA
xmtx topx pbias vdd vdd sg13_lv_pmos w=80u l=0.3u ng=40 $ 20 units for 1 mA

* master latch, stage a
xram1 topam amp vss rppd w=1u l=4.4u b=0 $ 0.6 V swing
xram2 topam amn vss rppd w=1u l=4.4u b=0 $ 0.6 V swing
xmam1 amn asn amd vss sg13_lv_nmos w=5u l=0.13u ng=2 $ tracking pair
xmam2 amp asp amd vss sg13_lv_nmos w=5u l=0.13u ng=2 $ tracking pair
xmam3 amn amp aml vss sg13_lv_nmos w=8u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmam4 amp amn aml vss sg13_lv_nmos w=8u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmam5 amd tankp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ shares the 15 fF tank budget with the mux pair
xmam6 aml tankn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ shares the 15 fF tank budget with the mux pair

* slave latch, stage a
xras1 topas asp vss rppd w=1u l=4.4u b=0 $ 0.6 V swing
xras2 topas asn vss rppd w=1u l=4.4u b=0 $ 0.6 V swing
xmas1 asn amp asd vss sg13_lv_nmos w=5u l=0.13u ng=2 $ tracking pair
xmas2 asp amn asd vss sg13_lv_nmos w=5u l=0.13u ng=2 $ tracking pair
xmas3 asn asp asl vss sg13_lv_nmos w=8u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmas4 asp asn asl vss sg13_lv_nmos w=8u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmas5 asd tankn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ shares the 15 fF tank budget with the mux pair
xmas6 asl tankp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ shares the 15 fF tank budget with the mux pair

* master latch, stage b
xrbm1 topbm bmp vss rppd w=1u l=7.4u b=0 $ 0.6 V swing
xrbm2 topbm bmn vss rppd w=1u l=7.4u b=0 $ 0.6 V swing
xmbm1 bmn bsn bmd vss sg13_lv_nmos w=3u l=0.13u ng=2 $ tracking pair
xmbm2 bmp bsp bmd vss sg13_lv_nmos w=3u l=0.13u ng=2 $ tracking pair
xmbm3 bmn bmp bml vss sg13_lv_nmos w=5u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmbm4 bmp bmn bml vss sg13_lv_nmos w=5u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmbm5 bmd amp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ clocked at 3.2 GHz from stage a
xmbm6 bml amn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ clocked at 3.2 GHz from stage a

* slave latch, stage b
xrbs1 topbs bsp vss rppd w=1u l=7.4u b=0 $ 0.6 V swing
xrbs2 topbs bsn vss rppd w=1u l=7.4u b=0 $ 0.6 V swing
xmbs1 bsn bmp bsd vss sg13_lv_nmos w=3u l=0.13u ng=2 $ tracking pair
xmbs2 bsp bmn bsd vss sg13_lv_nmos w=3u l=0.13u ng=2 $ tracking pair
xmbs3 bsn bsp bsl vss sg13_lv_nmos w=5u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmbs4 bsp bsn bsl vss sg13_lv_nmos w=5u l=0.13u ng=2 $ loop gain above 1 at 105 C
xmbs5 bsd amn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ clocked at 3.2 GHz from stage a
xmbs6 bsl amp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ clocked at 3.2 GHz from stage a

* output select
xrx1 topx postp vss rppd w=1u l=2u b=0 $ 0.55 V swing at 1 mA, fast into outbuf
xrx2 topx postn vss rppd w=1u l=2u b=0 $ 0.55 V swing at 1 mA, fast into outbuf
xmx1a postn tankp xs1 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ on the tank, inside its 15 fF budget
xmx1b postp tankn xs1 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ on the tank, inside its 15 fF budget
xmx1c xs1 en1 xt vss sg13_lv_nmos w=4u l=0.13u ng=2 $ path switch, low drop at full gate drive
xmx2a postn asp xs2 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA on the divider's CML swing
xmx2b postp asn xs2 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA on the divider's CML swing
xmx2c xs2 en2 xt vss sg13_lv_nmos w=6u l=0.13u ng=3 $ path switch, low drop at full gate drive
xmx4a postn bsp xs4 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA on the divider's CML swing
xmx4b postp bsn xs4 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA on the divider's CML swing
xmx4c xs4 en4 xt vss sg13_lv_nmos w=6u l=0.13u ng=3 $ path switch, low drop at full gate drive

* parked pair
* the stack conducts only while every path is disabled, so it takes the current over from a
* path in the same edge that turns that path off, and hands it back the same way
xmpka postp vdd xsp vss sg13_lv_nmos w=5u l=0.13u ng=2 $ same low level as a path in its low phase
xmpkb postn vss xsp vss sg13_lv_nmos w=5u l=0.13u ng=2 $ dummy, equal load on postn
xmpk4 xsp park4 xp1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ series stack, conducts only when every path is off
xmpk2 xp1 park2 xp2 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ series stack, conducts only when every path is off
xmpk1 xp2 park1 xt vss sg13_lv_nmos w=4u l=0.13u ng=2 $ series stack, conducts only when every path is off
xrxt xt vss vss rppd w=3u l=1u b=0 $ lifts the switch sources about 50 mV so a disabled gate stays off

* clock for the select logic
xcc bsp ckg cap_cmim w=8u l=8u $ 100 fF against 10 fF of gate
xrcc ckg cka vss rppd w=0.5u l=40u b=0 $ 20 kohm self bias
xmckap cka ckg vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 $ long l for gain at 105 C
xmckan cka ckg vss vss sg13_lv_nmos w=2u l=0.25u ng=1 $ long l for gain at 105 C
xrcc2 cka ckc vss rppd w=0.5u l=40u b=0 $ keeps the second stage centred too
xmckcp ckc cka vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 $ long l for gain at 105 C
xmckcn ckc cka vss vss sg13_lv_nmos w=2u l=0.25u ng=1 $ long l for gain at 105 C
xmckdp ckb ckc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ drives the clock of ten flops
xmckdn ckb ckc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives the clock of ten flops
xmckep ck ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ drives the clock of ten flops
xmcken ck ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the clock of ten flops

* request synchroniser and delay
xmrq11 rq1a div_req vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq12 rq1x ck rq1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq13 rq1x div_req vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq14 rq1y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq15 rq1y rq1x rq1b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq16 rq1b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq17 rq1s rq1y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq18 rq1s ck rq1c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq19 rq1c rq1y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq110 req1 rq1s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrq111 req1 rq1s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq112 req1b req1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq113 req1b req1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq21 rq2a req1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq22 rq2x ck rq2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq23 rq2x req1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq24 rq2y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq25 rq2y rq2x rq2b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq26 rq2b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq27 rq2s rq2y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq28 rq2s ck rq2c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq29 rq2c rq2y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq210 req2 rq2s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrq211 req2 rq2s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq212 req2b req2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq213 req2b req2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq31 rq3a req2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq32 rq3x ck rq3a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq33 rq3x req2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq34 rq3y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq35 rq3y rq3x rq3b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq36 rq3b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq37 rq3s rq3y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq38 rq3s ck rq3c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq39 rq3c rq3y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq310 req3 rq3s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrq311 req3 rq3s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq312 req3b req3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq313 req3b req3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq41 rq4a req3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq42 rq4x ck rq4a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq43 rq4x req3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq44 rq4y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq45 rq4y rq4x rq4b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq46 rq4b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq47 rq4s rq4y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq48 rq4s ck rq4c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq49 rq4c rq4y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq410 req4 rq4s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrq411 req4 rq4s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq412 req4b req4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrq413 req4b req4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz

* reset synchroniser and delay
* reset is synchronised and sequenced like a request, never applied to the output asynchronously
xmrs11 rs1a rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs12 rs1x ck rs1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs13 rs1x rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs14 rs1y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs15 rs1y rs1x rs1b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs16 rs1b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs17 rs1s rs1y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs18 rs1s ck rs1c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs19 rs1c rs1y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs110 rst1 rs1s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrs111 rst1 rs1s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs112 rst1b rst1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs113 rst1b rst1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs21 rs2a rst1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs22 rs2x ck rs2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs23 rs2x rst1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs24 rs2y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs25 rs2y rs2x rs2b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs26 rs2b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs27 rs2s rs2y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs28 rs2s ck rs2c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs29 rs2c rs2y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs210 rst2 rs2s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrs211 rst2 rs2s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs212 rst2b rst2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs213 rst2b rst2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs31 rs3a rst2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs32 rs3x ck rs3a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs33 rs3x rst2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs34 rs3y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs35 rs3y rs3x rs3b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs36 rs3b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs37 rs3s rs3y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs38 rs3s ck rs3c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs39 rs3c rs3y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs310 rst3 rs3s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrs311 rst3 rs3s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs312 rst3b rst3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs313 rst3b rst3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs41 rs4a rst3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs42 rs4x ck rs4a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs43 rs4x rst3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs44 rs4y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs45 rs4y rs4x rs4b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs46 rs4b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs47 rs4s rs4y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs48 rs4s ck rs4c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs49 rs4c rs4y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs410 rst4 rs4s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmrs411 rst4 rs4s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs412 rst4b rst4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmrs413 rst4b rst4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz

* request and reset edges
* a change is blanked for two cycles around the select update, so the old path is off before
* the new one is requested
xmxla req2 req3 same vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxlb req2 req3b same vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxlc req2b req3b same vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxld req2b req3 same vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmldp load same vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the pass-gate level
xmldn load same vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restores the pass-gate level
xmldbp loadb load vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the pass-gate level
xmldbn loadb load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restores the pass-gate level
xmxqa req2 req4 qsame vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxqb req2 req4b qsame vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxqc req2b req4b qsame vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxqd req2b req4 qsame vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmbqp blankq qsame vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the pass-gate level
xmbqn blankq qsame vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restores the pass-gate level
xmxsa rst2 rst4 ssame vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxsb rst2 rst4b ssame vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxsc rst2b rst4b ssame vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmxsd rst2b rst4 ssame vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pass-gate exclusive or
xmbsp blanks ssame vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the pass-gate level
xmbsn blanks ssame vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restores the pass-gate level

* select register
xmms0a div_sel0 load next0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select hold mux
xmms0b div_sel0 loadb next0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ select hold mux
xmms0c sel0 loadb next0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select hold mux
xmms0d sel0 load next0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ select hold mux
xmnx0p next0b next0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the pass-gate level
xmnx0n next0b next0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restores the pass-gate level
xmdn0p0 dn0p0 next0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmdn0p1 d0 rst2b dn0p0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmdn0n0 d0 next0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmdn0n1 d0 rst2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmsl01 sl0a d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl02 sl0x ck sl0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl03 sl0x d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl04 sl0y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl05 sl0y sl0x sl0b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl06 sl0b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl07 sl0s sl0y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl08 sl0s ck sl0c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl09 sl0c sl0y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl010 sel0 sl0s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmsl011 sel0 sl0s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl012 sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl013 sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmms1a div_sel1 load next1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select hold mux
xmms1b div_sel1 loadb next1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ select hold mux
xmms1c sel1 loadb next1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select hold mux
xmms1d sel1 load next1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ select hold mux
xmnx1p next1b next1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the pass-gate level
xmnx1n next1b next1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restores the pass-gate level
xmdn1p0 dn1p0 next1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmdn1p1 d1 rst2b dn1p0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmdn1n0 d1 next1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmdn1n1 d1 rst2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the select while the synchronised reset is low
xmsl11 sl1a d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl12 sl1x ck sl1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl13 sl1x d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl14 sl1y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl15 sl1y sl1x sl1b vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl16 sl1b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl17 sl1s sl1y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl18 sl1s ck sl1c vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl19 sl1c sl1y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl110 sel1 sl1s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static output of the flop
xmsl111 sel1 sl1s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl112 sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz
xmsl113 sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ tspc flop, logic at 1.6 GHz

* path requests
xmrr1p0 rr1p0 blankq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr1p1 rr1p1 blanks rr1p0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr1p2 rr1p2 sel0 rr1p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr1p3 r1 sel1 rr1p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr1n0 r1 blankq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr1n1 r1 blanks vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr1n2 r1 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr1n3 r1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrb1p r1b r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ complement for the retiming latch
xmrb1n r1b r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ complement for the retiming latch
xmrr2p0 rr2p0 blankq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr2p1 rr2p1 blanks rr2p0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr2p2 rr2p2 sel0b rr2p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr2p3 r2 sel1 rr2p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr2n0 r2 blankq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr2n1 r2 blanks vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr2n2 r2 sel0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr2n3 r2 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrb2p r2b r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ complement for the retiming latch
xmrb2n r2b r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ complement for the retiming latch
xmrr4p0 rr4p0 blankq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr4p1 rr4p1 blanks rr4p0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr4p2 r4 sel1b rr4p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ decode with blanking
xmrr4n0 r4 blankq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr4n1 r4 blanks vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrr4n2 r4 sel1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ decode with blanking
xmrb4p r4b r4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ complement for the retiming latch
xmrb4n r4b r4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ complement for the retiming latch

* path 1 retiming, master
xrm11 vdd m1p vss rppd w=1u l=9u b=0 $ 0.5 V swing into the slave, fast at 6.4 GHz
xrm12 vdd m1n vss rppd w=1u l=9u b=0 $ 0.5 V swing into the slave, fast at 6.4 GHz
xmm11 m1n r1 m1d vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ light load on the tank-clocked master
xmm12 m1p r1b m1d vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ light load on the tank-clocked master
xmm13 m1n m1p m1l vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ light load on the tank-clocked master
xmm14 m1p m1n m1l vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ light load on the tank-clocked master
xmm15 m1d tankp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 um keeps the tank load small
xmm16 m1l tankn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 um keeps the tank load small

* path 1 retiming, slave
* the slave is open only in the tank's low phase, so the switch and the park stack change while
* the /1 output is low
xrs11 vdd en1 vss rppd w=1u l=5.5u b=0 $ swing to about 0.3 V so the switch turns off
xrs12 vdd park1 vss rppd w=1u l=5.5u b=0 $ swing to about 0.3 V so the switch turns off
xms11 park1 m1p s1d vss sg13_lv_nmos w=5u l=0.13u ng=2 $ pulls the switch gate low within a tank half period
xms12 en1 m1n s1d vss sg13_lv_nmos w=5u l=0.13u ng=2 $ pulls the switch gate low within a tank half period
xms13 park1 en1 s1l vss sg13_lv_nmos w=5u l=0.13u ng=2 $ pulls the switch gate low within a tank half period
xms14 en1 park1 s1l vss sg13_lv_nmos w=5u l=0.13u ng=2 $ pulls the switch gate low within a tank half period
xms15 s1d tankn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ clocked by the tank, 3 um within its load budget
xms16 s1l tankp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ clocked by the tank, 3 um within its load budget

* path 2 retiming, master
xmtm2 topm2 pbias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 $ 0.1 mA for a 0.6 V swing
xrm21 topm2 m2p vss rppd w=1u l=22u b=0 $ 0.6 V swing at 0.1 mA
xrm22 topm2 m2n vss rppd w=1u l=22u b=0 $ 0.6 V swing at 0.1 mA
xmm21 m2n r2 m2d vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm22 m2p r2b m2d vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm23 m2n m2p m2l vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm24 m2p m2n m2l vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm25 m2d asp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm26 m2l asn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output

* path 2 retiming, slave
xrs21 vdd s2p vss rppd w=1u l=26u b=0 $ 7 kohm pulls the low level near 0.2 V
xrs22 vdd s2n vss rppd w=1u l=26u b=0 $ 7 kohm pulls the low level near 0.2 V
xms21 s2n m2p s2d vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms22 s2p m2n s2d vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms23 s2n s2p s2l vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms24 s2p s2n s2l vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms25 s2d asn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms26 s2l asp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xmd2ap d2a s2p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd2an d2a s2p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd2bp en2 d2a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack
xmd2bn en2 d2a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack
xmd2cp d2c s2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd2cn d2c s2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd2dp park2 d2c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack
xmd2dn park2 d2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack

* path 4 retiming, master
xmtm4 topm4 pbias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 $ 0.1 mA for a 0.6 V swing
xrm41 topm4 m4p vss rppd w=1u l=22u b=0 $ 0.6 V swing at 0.1 mA
xrm42 topm4 m4n vss rppd w=1u l=22u b=0 $ 0.6 V swing at 0.1 mA
xmm41 m4n r4 m4d vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm42 m4p r4b m4d vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm43 m4n m4p m4l vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm44 m4p m4n m4l vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm45 m4d bsp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output
xmm46 m4l bsn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum load on the divider output

* path 4 retiming, slave
xrs41 vdd s4p vss rppd w=1u l=26u b=0 $ 7 kohm pulls the low level near 0.2 V
xrs42 vdd s4n vss rppd w=1u l=26u b=0 $ 7 kohm pulls the low level near 0.2 V
xms41 s4n m4p s4d vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms42 s4p m4n s4d vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms43 s4n s4p s4l vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms44 s4p s4n s4l vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms45 s4d bsn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xms46 s4l bsp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ minimum load on the divider output
xmd4ap d4a s4p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd4an d4a s4p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd4bp en4 d4a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack
xmd4bn en4 d4a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack
xmd4cp d4c s4n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd4cn d4c s4n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ low trip point, so the slow resistive rise is seen early
xmd4dp park4 d4c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack
xmd4dn park4 d4c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ rail-to-rail gate drive for the switch and the park stack
.ends postdiv
