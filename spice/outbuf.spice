.subckt outbuf postp postn clk_out_p clk_out_n ib_out vdd vss

* tail bias
* the reference is a self-cascode, so its unit runs at about 0.15 v, where the tails sit at the slow corner;
* at tt and fast the tails run higher and carry about a fifth more than their units
xmc ib_out ib_out nref vss sg13_lv_nmos w=8u l=0.2u ng=2 $ sets nref near the tail voltage
xmr nref ib_out vss vss sg13_lv_nmos w=2u l=0.2u ng=1 $ unit, 50 uA
xmti itail ib_out vss vss sg13_lv_nmos w=80u l=0.2u ng=40 $ 40 units, 2.2 mA at tt
xmt tail ib_out vss vss sg13_lv_nmos w=148u l=0.2u ng=74 $ 74 units, 4.4 mA at tt

* input stage
* a small pair keeps postp light, so the /1 pair keeps its swing at 6.4 GHz, and loads to vdd hold the
* driver's inputs high enough for its tail at the slow corner
xri1 vdd midn vss rppd w=1u l=0.8u b=0 $ 0.28 kohm, 0.6 V at 2.2 mA
xri2 vdd midp vss rppd w=1u l=0.8u b=0 $ 0.28 kohm, 0.6 V at 2.2 mA
xmi1 midn postp itail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ a fifth of the driver's gate on postp
xmi2 midp postn itail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ a fifth of the driver's gate on postp

* driver
xr1 vdd clk_out_n vss rppd w=4u l=1.3u b=0 $ 100 ohm, 0.45 V a side at 4.4 mA and 19 ps into 150 fF
xr2 vdd clk_out_p vss rppd w=4u l=1.3u b=0 $ 100 ohm, 0.45 V a side at 4.4 mA and 19 ps into 150 fF
xm1 clk_out_n midp tail vss sg13_lv_nmos w=48u l=0.13u ng=16 $ 110 uA/um when steered, tail near 0.15 V at slow
xm2 clk_out_p midn tail vss sg13_lv_nmos w=48u l=0.13u ng=16 $ 110 uA/um when steered, tail near 0.15 V at slow
.ends outbuf
