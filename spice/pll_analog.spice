.subckt pll_analog ref_in band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13
+ band14 tail0 tail1 tail2 tail3 tail4 hold cp_en div_sel0 div_sel1 div_req rst_n clk_out_p clk_out_n fb_half
+ clk_logic amp_ok vdd vss

* reference and bias
xbias ib_vco ib_div ib_post ib_out ib_peak ib_cp vhold vdd vss bias

* detector, pump and filter
xpfd ref_in fb cp_en up upb dn dnb ref_buf vdd vss pfd
xcp up upb dn dnb hold vctrl vhold ib_cp vdd vss cp
xlpf vctrl vtune vss lpf

* oscillator and tank
xcoil tankp tankn ctap vss coil
xvco tankp tankn ctap vtune tail0 tail1 tail2 tail3 tail4 ib_vco vdd vss vco
xbank tankp tankn band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14
+ vdd vss vco_bank
xpeak tankp tankn amp_ok ib_peak vdd vss peakdet

* feedback dividers
xdiv2 tankp tankn clk_div2 ib_div vdd vss div2_cml
xdivt clk_div2 ref_buf fb fb_half clk_logic vdd vss div_tspc

* output path
xpost tankp tankn div_sel0 div_sel1 div_req rst_n postp postn ib_post vdd vss postdiv
xout postp postn clk_out_p clk_out_n ib_out vdd vss outbuf

* wires between blocks
cwfb fb vss 10f $ fb route to the detector, about 100 um
cwvt vtune vss 5f $ vtune route to the varactor, about 50 um
xwtank tankp tankn vss tank_wires
.ends pll_analog

* every oscillator bench places this too, so that its tank carries the same route
.subckt tank_wires tankp tankn vss
cwtp tankp vss 8f $ tank to divider and post-divider inputs, about 80 um
cwtn tankn vss 8f $ tank to divider and post-divider inputs, about 80 um
.ends tank_wires
