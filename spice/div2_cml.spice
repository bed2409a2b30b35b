.subckt div2_cml tankp tankn clk_div2 ib_div vdd vss

* bias
xmb ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.3u ng=2 $ 50 uA reference diode
xmrn pbias ib_div vss vss sg13_lv_nmos w=4u l=0.3u ng=2 $ 1:1 copy into the pmos diode
xmrp pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 $ 50 uA pmos diode
xmcb vclk pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 $ 50 uA into the clock replica
xmcd vclk vclk vss vss sg13_lv_nmos w=0.875u l=0.13u ng=1 $ a quarter of a clock device, 0.2 mA each at rest

* clock coupling
* the clock devices are ac coupled and biased from a replica, because at slow and -40 C the tank common mode
* leaves them in deep triode with little steering, and at fast it leaves them far above threshold
xccp tankp clkp cap_cmim w=8u l=8u $ 100 fF against 12 fF of gate, little swing lost
xccn tankn clkn cap_cmim w=8u l=8u $ 100 fF against 12 fF of gate, little swing lost
xrcp vclk clkp vss rppd w=0.5u l=60u b=0 $ 30 kohm, corner far below 3 GHz and little loss on the tank
xrcn vclk clkn vss rppd w=0.5u l=60u b=0 $ 30 kohm, corner far below 3 GHz and little loss on the tank

* master latch
xrm1 vdd mp vss rppd w=1u l=6.5u b=0 $ 0.45 V swing at tt, gain for a small clock
xrm2 vdd mn vss rppd w=1u l=6.5u b=0 $ 0.45 V swing at tt, gain for a small clock
xmm1 mn sn md vss sg13_lv_nmos w=5u l=0.13u ng=2 $ track pair
xmm2 mp sp md vss sg13_lv_nmos w=5u l=0.13u ng=2 $ track pair
xmm3 mn mp ml vss sg13_lv_nmos w=8u l=0.13u ng=4 $ high gm/I for loop gain at 105 C
xmm4 mp mn ml vss sg13_lv_nmos w=8u l=0.13u ng=4 $ high gm/I for loop gain at 105 C
xmm5 md clkp vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ limited by the load on each tank side
xmm6 ml clkn vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ limited by the load on each tank side

* slave latch
xrs1 vdd sp vss rppd w=1u l=6.5u b=0 $ 0.45 V swing at tt, gain for a small clock
xrs2 vdd sn vss rppd w=1u l=6.5u b=0 $ 0.45 V swing at tt, gain for a small clock
xms1 sn mp sd vss sg13_lv_nmos w=5u l=0.13u ng=2 $ track pair
xms2 sp mn sd vss sg13_lv_nmos w=5u l=0.13u ng=2 $ track pair
xms3 sn sp sl vss sg13_lv_nmos w=8u l=0.13u ng=4 $ high gm/I for loop gain at 105 C
xms4 sp sn sl vss sg13_lv_nmos w=8u l=0.13u ng=4 $ high gm/I for loop gain at 105 C
xms5 sd clkn vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ limited by the load on each tank side
xms6 sl clkp vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ limited by the load on each tank side

* coupling to the amplifier
xcp sp gp cap_cmim w=8u l=8u $ 100 fF against 8 fF of gate
xcn sn gn cap_cmim w=8u l=8u $ 100 fF against 8 fF of gate
xrbp vclk gp vss rppd w=0.5u l=40u b=0 $ 20 kohm, corner far below 3 GHz
xrbn vclk gn vss rppd w=0.5u l=40u b=0 $ 20 kohm, corner far below 3 GHz

* differential to single-ended amplifier
* the pair has no tail, because a tail does not fit under it at slow and -40 C, so the replica sets its current
xma1 an gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 0.23 mA at rest from the replica
xma2 bn gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 0.23 mA at rest from the replica
xmap1 an an vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ mirror pole far above 3 GHz
xmap2 bn an vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ mirror pole far above 3 GHz

* output stages
xmep cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ full swing at the slow corner
xmen cn bn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ full swing at the slow corner
xmop clk_div2 cn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the first tspc stage
xmon clk_div2 cn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the first tspc stage
.ends div2_cml
