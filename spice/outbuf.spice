.subckt outbuf postp postn clk_out_p clk_out_n ib_out vdd vss

* tail bias
* the reference is a self-cascode, so the unit under it sits at about 0.15 v like the tail,
* which runs near 0.14 v because the input common mode from postdiv is low
xmc ib_out ib_out nref vss sg13_lv_nmos w=8u l=0.2u ng=2 $ sets nref near the tail voltage
xmr nref ib_out vss vss sg13_lv_nmos w=2u l=0.2u ng=1 $ unit, 50 uA
xmt tail ib_out vss vss sg13_lv_nmos w=200u l=0.2u ng=50 $ 100 units for 5 mA

* driver
xr1 vdd clk_out_n vss rppd w=4u l=1.1u b=0 $ 90 ohm, 0.45 V a side at 5 mA and 20 ps into 150 fF
xr2 vdd clk_out_p vss rppd w=4u l=1.1u b=0 $ 90 ohm, 0.45 V a side at 5 mA and 20 ps into 150 fF
xm1 clk_out_n postp tail vss sg13_lv_nmos w=24u l=0.13u ng=8 $ steers 5 mA on a 0.35 V input
xm2 clk_out_p postn tail vss sg13_lv_nmos w=24u l=0.13u ng=8 $ steers 5 mA on a 0.35 V input
.ends outbuf
