.subckt vco_bank tankp tankn band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 vdd vss

* unit 0
xca0 tankp a0 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb0 tankn b0 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa0 b0 band0 a0 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb0 a0 band0 b0 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip0 off0 band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin0 off0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra0 off0 a0 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb0 off0 b0 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 1
xca1 tankp a1 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb1 tankn b1 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa1 b1 band1 a1 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb1 a1 band1 b1 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip1 off1 band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin1 off1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra1 off1 a1 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb1 off1 b1 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 2
xca2 tankp a2 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb2 tankn b2 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa2 b2 band2 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb2 a2 band2 b2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip2 off2 band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin2 off2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra2 off2 a2 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb2 off2 b2 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 3
xca3 tankp a3 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb3 tankn b3 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa3 b3 band3 a3 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb3 a3 band3 b3 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip3 off3 band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin3 off3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra3 off3 a3 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb3 off3 b3 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 4
xca4 tankp a4 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb4 tankn b4 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa4 b4 band4 a4 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb4 a4 band4 b4 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip4 off4 band4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin4 off4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra4 off4 a4 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb4 off4 b4 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 5
xca5 tankp a5 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb5 tankn b5 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa5 b5 band5 a5 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb5 a5 band5 b5 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip5 off5 band5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin5 off5 band5 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra5 off5 a5 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb5 off5 b5 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 6
xca6 tankp a6 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb6 tankn b6 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa6 b6 band6 a6 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb6 a6 band6 b6 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip6 off6 band6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin6 off6 band6 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra6 off6 a6 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb6 off6 b6 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 7
xca7 tankp a7 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb7 tankn b7 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa7 b7 band7 a7 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb7 a7 band7 b7 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip7 off7 band7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin7 off7 band7 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra7 off7 a7 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb7 off7 b7 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 8
xca8 tankp a8 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb8 tankn b8 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa8 b8 band8 a8 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb8 a8 band8 b8 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip8 off8 band8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin8 off8 band8 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra8 off8 a8 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb8 off8 b8 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 9
xca9 tankp a9 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb9 tankn b9 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa9 b9 band9 a9 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb9 a9 band9 b9 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip9 off9 band9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin9 off9 band9 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra9 off9 a9 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb9 off9 b9 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 10
xca10 tankp a10 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb10 tankn b10 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa10 b10 band10 a10 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb10 a10 band10 b10 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip10 off10 band10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin10 off10 band10 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra10 off10 a10 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb10 off10 b10 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 11
xca11 tankp a11 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb11 tankn b11 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa11 b11 band11 a11 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb11 a11 band11 b11 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip11 off11 band11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin11 off11 band11 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra11 off11 a11 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb11 off11 b11 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 12
xca12 tankp a12 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb12 tankn b12 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa12 b12 band12 a12 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb12 a12 band12 b12 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip12 off12 band12 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin12 off12 band12 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra12 off12 a12 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb12 off12 b12 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 13
xca13 tankp a13 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb13 tankn b13 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa13 b13 band13 a13 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb13 a13 band13 b13 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip13 off13 band13 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin13 off13 band13 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra13 off13 a13 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb13 off13 b13 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives

* unit 14
xca14 tankp a14 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xcb14 tankn b14 cap_cmim w=2.86u l=2.86u $ top plate on the tank, one step of about 0.45 % at slow
xswa14 b14 band14 a14 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ half of an 8 um switch, about 110 ohm at slow keeps the unit q near 40; outer strips on a
xswb14 a14 band14 b14 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ other half, outer strips on b, so that a and b carry equal junction area
xip14 off14 band14 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static off bias
xin14 off14 band14 vss vss sg13_lv_nmos w=0.5u l=0.13u $ static off bias
xra14 off14 a14 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
xrb14 off14 b14 vss rppd w=0.5u l=40u b=0 $ 21 kohm reverse bias for the open switch, short because its body capacitance pulls the top band down with wcs passives
.ends vco_bank
