.subckt pfd ref_in fb cp_en up upb dn dnb ref_buf vdd vss

* The pins clock the flops directly, with no buffer between: each stage between a pin and a pump switch
* adds its devices' threshold and length spread to the zero of the net charge, widest at ss, 1.14 V and 105 C.

* reference tap for the reference divider, off the detector's path
xmi3n refd ref_in vss vss sg13_lv_nmos w=0.5u l=0.13u $ light tap on the source impedance
xmi3p refd ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u $ light tap, threshold near vdd/2
xmi4n ref_buf refd vss vss sg13_lv_nmos w=2u l=0.13u $ drives the reference divider
xmi4p ref_buf refd vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the reference divider

* feedback dummy of the reference tap
xmf3n fbd fb vss vss sg13_lv_nmos w=0.5u l=0.13u $ same load on fb as the tap on ref_in
xmf3p fbd fb vdd vdd sg13_lv_pmos w=1u l=0.13u $ same load on fb as the tap on ref_in

* up flop
xmu1 upre ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge, weaker than reset
xmu2 upre rst vss vss sg13_lv_nmos w=2u l=0.13u $ reset wins against the precharge
xmu3 upn upre vdd vdd sg13_lv_pmos w=2u l=0.13u $ restores upn high on reset
xmu4 upn ref_in ustk vss sg13_lv_nmos w=2u l=0.13u $ stacked evaluate, 2u for threshold matching
xmu5 ustk upre vss vss sg13_lv_nmos w=2u l=0.13u $ stacked evaluate, 2u for threshold matching
xmu6n upq upn vss vss sg13_lv_nmos w=1u l=0.13u $ fast fall of upq ends the reset overlap
xmu6p upq upn vdd vdd sg13_lv_pmos w=2u l=0.13u $ balanced inverter, kept at 2u as a wider pair moved the zero by -2.5 ps

* down flop
xmd1 dnpre fb vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as the up flop
xmd2 dnpre rst vss vss sg13_lv_nmos w=2u l=0.13u $ same as the up flop
xmd3 dnn dnpre vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as the up flop
xmd4 dnn fb dstk vss sg13_lv_nmos w=2u l=0.13u $ same as the up flop
xmd5 dstk dnpre vss vss sg13_lv_nmos w=2u l=0.13u $ same as the up flop
xmd6n dnq dnn vss vss sg13_lv_nmos w=1u l=0.13u $ same as the up flop
xmd6p dnq dnn vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as the up flop

* reset gate
xmr1n rsta upq rstn vss sg13_lv_nmos w=2u l=0.13u $ nand, wide series pair for a short reset overlap
xmr2n rstn dnq vss vss sg13_lv_nmos w=2u l=0.13u $ nand, wide series pair for a short reset overlap
xmr1p rsta upq rpull vdd sg13_lv_pmos w=1u l=0.13u $ nand pull-up
xmr2p rsta dnq rpull vdd sg13_lv_pmos w=1u l=0.13u $ nand pull-up
xmr6p rpull enb vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the pull-up, so the reset delay barely moves
xmr6n rsta enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds both flops in reset while the pump is off
xmr5n rst rsta vss vss sg13_lv_nmos w=2u l=0.13u $ one inverter of delay, drives the doubled reset gates
xmr5p rst rsta vdd vdd sg13_lv_pmos w=4u l=0.13u $ sharp edge into both flops

* pump enable
xmen enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xmep enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control

* up outputs
xmo1n upi upq vss vss sg13_lv_nmos w=1u l=0.13u $ pre-driver
xmo1p upi upq vdd vdd sg13_lv_pmos w=2u l=0.13u $ pre-driver
xmo2n up upi vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fast fall, so one pmos switch is on before the other turns off
xmo2p up upi vdd vdd sg13_lv_pmos w=3u l=0.13u $ slow rise
xmo3n upq vdd upt vss sg13_lv_nmos w=1u l=0.13u $ pass gate, gate tied high, matches one inverter delay
xmo3p upq vss upt vdd sg13_lv_pmos w=1u l=0.13u $ pass gate, gate tied low
xmo4n upb upt vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ same as xmo2n
xmo4p upb upt vdd vdd sg13_lv_pmos w=3u l=0.13u $ same as xmo2p

* down outputs
xmo5n dni dnq vss vss sg13_lv_nmos w=1u l=0.13u $ same as the up outputs
xmo5p dni dnq vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as the up outputs
xmo6n dn dni vss vss sg13_lv_nmos w=1u l=0.13u $ slow fall
xmo6p dn dni vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ fast rise, so one nmos switch is on before the other turns off
xmo7n dnq vdd dnt vss sg13_lv_nmos w=1u l=0.13u $ same as the up outputs
xmo7p dnq vss dnt vdd sg13_lv_pmos w=1u l=0.13u $ same as the up outputs
xmo8n dnb dnt vss vss sg13_lv_nmos w=1u l=0.13u $ same as xmo6n
xmo8p dnb dnt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ same as xmo6p
.ends pfd
