.subckt div_tspc clk_div2 ref_buf fb fb_half clk_logic vdd vss

* stage 1, 3.2 GHz in
xm1a n1a qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sized for 3.2 GHz
xm1b x1 clk_div2 n1a vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sized for 3.2 GHz
xm1c x1 qb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sized for 3.2 GHz
xm1d y1 clk_div2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ precharge within half a 3.2 GHz cycle
xm1e y1 x1 n1e vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ sized for 3.2 GHz
xm1f n1e clk_div2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ sized for 3.2 GHz
xm1g qb1 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sized for 3.2 GHz
xm1h qb1 clk_div2 n1h vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ sized for 3.2 GHz
xm1i n1h y1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ sized for 3.2 GHz
xm1j q1 qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clock for stage 2
xm1k q1 qb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clock for stage 2

* stage 2, 1.6 GHz in
xm2a n2a qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ half of stage 1
xm2b x2 q1 n2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ half of stage 1
xm2c x2 qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half of stage 1
xm2d y2 q1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ half of stage 1
xm2e y2 x2 n2e vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ half of stage 1
xm2f n2e q1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ half of stage 1
xm2g qb2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ half of stage 1
xm2h qb2 q1 n2h vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ half of stage 1
xm2i n2h y2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ half of stage 1
xm2j q2 qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clock for stage 3
xm2k q2 qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock for stage 3

* stage 3, 800 MHz in
xm3a n3a qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 800 MHz
xm3b x3 q2 n3a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 800 MHz
xm3c x3 qb3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, 800 MHz
xm3d y3 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, 800 MHz
xm3e y3 x3 n3e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 800 MHz
xm3f n3e q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 800 MHz
xm3g qb3 y3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 800 MHz
xm3h qb3 q2 n3h vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 800 MHz
xm3i n3h y3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 800 MHz
xm3j q3 qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ clock for stage 4
xm3k q3 qb3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ clock for stage 4

* stage 4, 400 MHz in, gives fb
xm4a n4a qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 400 MHz
xm4b x4 q3 n4a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 400 MHz
xm4c x4 qb4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, 400 MHz
xm4d y4 q3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, 400 MHz
xm4e y4 x4 n4e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 400 MHz
xm4f n4e q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 400 MHz
xm4g qb4 y4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 400 MHz
xm4h qb4 q3 n4h vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 400 MHz
xm4i n4h y4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 400 MHz
xm4j fb4 qb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ predriver for fb
xm4k fb4 qb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ predriver for fb
xm4l fbn fb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ predriver for fb
xm4m fbn fb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast fall of fbn for the wide fb pmos
xm4n fb fbn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ 28 ps rise, whose top settles like the reference edge
xm4o fb fbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 48 ps fall, which the detector does not time

* stage 5, fb_half
* stage 5 gets a clock buffer of its own, because its state-dependent clock load on fb4 moved
* alternate fb edges by 8 ps
xm5l h4 qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 200 MHz
xm5m h4 qb4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, 200 MHz
xm5a n5a qb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 200 MHz
xm5b x5 h4 n5a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 200 MHz
xm5c x5 qb5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, 200 MHz
xm5d y5 h4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm5e y5 x5 n5e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm5f n5e h4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm5g qb5 y5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 200 MHz
xm5h qb5 h4 n5h vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm5i n5h y5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm5j fb_half qb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the logic counter clock
xm5k fb_half qb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the logic counter clock

* reference divider, clk_logic
xm6a n6a qb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 200 MHz
xm6b x6 ref_buf n6a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 200 MHz
xm6c x6 qb6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, 200 MHz
xm6d y6 ref_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm6e y6 x6 n6e vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm6f n6e ref_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm6g qb6 y6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, 200 MHz
xm6h qb6 ref_buf n6h vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm6i n6h y6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, 200 MHz
xm6j cl6 qb6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ predriver for clk_logic
xm6k cl6 qb6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ predriver for clk_logic
xm6l cl6n cl6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ predriver for clk_logic
xm6m cl6n cl6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ predriver for clk_logic
xm6n clk_logic cl6n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the logic clock tree
xm6o clk_logic cl6n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the logic clock tree
.ends div_tspc
