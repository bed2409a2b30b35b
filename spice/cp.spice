.subckt cp up upb dn dnb hold vctrl vhold ib_cp vdd vss

* hold inverter
xmc2n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control
xmc2p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u $ static control

* reference
xmn0 nref ib_cp vss vss sg13_lv_nmos w=16u l=2u ng=4 $ unit of 25 uA, low overdrive for headroom at vctrl 0.3 V
xmn0c ib_cp vcas nref vss sg13_lv_nmos w=16u l=0.5u ng=4 $ reference cascode, sets the unit drain voltage

* cascode bias
xmb3 vcas pbias vdd vdd sg13_lv_pmos w=3u l=1.5u $ a fifth of the half unit, 2.5 uA
xmb4 vcas vcas vss vss sg13_lv_nmos w=1u l=5u $ one threshold plus about 0.15 V

* sink and source
xmn2 ncas ib_cp vss vss sg13_lv_nmos w=80u l=2u ng=20 $ five units, 125 uA
xmn2c nsink vcas ncas vss sg13_lv_nmos w=80u l=0.5u ng=20 $ cascode, the bare sink loses 10 % over the window
xmp2 psrc pgate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 $ 125 uA set by the servo, short l keeps psrc near 85 fF

* steering switches
xms1 vctrl dn nsink vss sg13_lv_nmos w=10u l=0.13u ng=4 $ about 30 mV drop at mid window
xms2 vrep dnb nsink vss sg13_lv_nmos w=10u l=0.13u ng=4 $ same as xms1
xms3 vctrl upb psrc vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ about 30 mV drop at mid window
xms4 vrep up psrc vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ same as xms3

* servo compensation
* The servo holds vrep at vctrl by moving the source gate, so up equals down at the pump's own
* operating point. Its output is a gate and carries no static current, and vrep needs the RC zero
* because it is a current-source node with no low impedance of its own. xcd holds vrep through a
* lone up or down pulse, when only the idle side of the pump reaches it. The servo must stay slow
* against the loop, because a source gate that follows vctrl through a phase step adds charge in
* step with vctrl's slope and takes damping from the loop.
xcc pgate vdd cap_cmim w=116u l=116u $ 20 pF, with the 1/16 mirrors keeps pgate still at loop frequencies
xcd vrep vss cap_cmim w=52u l=52u $ 4 pF, a 300 ps lone pulse moves vrep about 10 mV
xrz vrep nzero vss rppd w=1u l=116u b=0 $ 30 kohm, with xcz a zero at 440 kHz under the servo's crossover
xcz nzero vss cap_cmim w=90u l=90u $ 12 pF, three times xcd for phase margin

* servo bias
xmb1 pbias ib_cp vss vss sg13_lv_nmos w=8u l=2u ng=2 $ half unit, stays on when the pump is off
xmb2 pbias pbias vdd vdd sg13_lv_pmos w=15u l=1.5u ng=3 $ half unit

* servo, nmos pair for the upper window
xma1 ntail ib_cp vss vss sg13_lv_nmos w=1.3u l=2u $ 2 uA tail
xma2 na vrep ntail vss sg13_lv_nmos w=8u l=2u $ input pair in weak inversion, 16 um2 for a low offset
xma3 nb vctrl ntail vss sg13_lv_nmos w=8u l=2u $ input pair in weak inversion, 16 um2 for a low offset
xma4 na na vdd vdd sg13_lv_pmos w=32u l=2u ng=16 $ diode load, 16 units of xma6 for a 1/16 output
xma5 nb nb vdd vdd sg13_lv_pmos w=32u l=2u ng=16 $ diode load, 16 units of xma7
xma6 pgate na vdd vdd sg13_lv_pmos w=2u l=2u $ pushes pgate up when vrep is high, one unit, long for matching
xma7 nc nb vdd vdd sg13_lv_pmos w=2u l=2u $ copy of the vctrl side, one unit
xma8 ncs nc vss vss sg13_lv_nmos w=1u l=4u $ turns the copy round, gate from above its cascode, long for matching
xma8c nc vcas ncs vss sg13_lv_nmos w=1u l=0.5u $ cascode, sets the same drain voltage as xma9
xma9 nds nc vss vss sg13_lv_nmos w=1u l=4u $ pulls pgate down when vctrl is high
xma9c pgate vcas nds vss sg13_lv_nmos w=1u l=0.5u $ cascode, pgate sits 0.35 V above the diode

* servo, pmos pair for the lower window
xma10 ptail pbias vdd vdd sg13_lv_pmos w=2.4u l=1.5u $ 2 uA tail
xma11 pa vrep ptail vdd sg13_lv_pmos w=16u l=2u $ input pair in weak inversion, 32 um2 for a low offset
xma12 pb vctrl ptail vdd sg13_lv_pmos w=16u l=2u $ input pair in weak inversion, 32 um2 for a low offset
xma13 pas pa vss vss sg13_lv_nmos w=16u l=4u ng=16 $ diode load, 16 units of xma15, gate from above its cascode
xma13c pa vcas pas vss sg13_lv_nmos w=16u l=0.5u ng=16 $ cascode, same drain voltage as xma15
xma14 pbs pb vss vss sg13_lv_nmos w=16u l=4u ng=16 $ diode load, 16 units of xma16, gate from above its cascode
xma14c pb vcas pbs vss sg13_lv_nmos w=16u l=0.5u ng=16 $ cascode, same drain voltage as xma16
xma15 pds pa vss vss sg13_lv_nmos w=1u l=4u $ pulls pgate down when vrep is low, one unit, long for matching
xma15c pgate vcas pds vss sg13_lv_nmos w=1u l=0.5u $ cascode, pgate sits 0.35 V above the diode
xma16 pcs pb vss vss sg13_lv_nmos w=1u l=4u $ copy of the vctrl side, one unit
xma16c pc vcas pcs vss sg13_lv_nmos w=1u l=0.5u $ cascode, pc sits 0.4 V above the diode
xma17 pc pc vdd vdd sg13_lv_pmos w=2u l=2u $ turns the copy round
xma18 pgate pc vdd vdd sg13_lv_pmos w=2u l=2u $ pushes pgate up when vctrl is low

* hold switch
xmh1 vctrl hold vhold vss sg13_lv_nmos w=4u l=0.13u $ wide pair, both halves conduct at 0.65 V
xmh2 vctrl holdb vhold vdd sg13_lv_pmos w=8u l=0.13u $ wide pair, both halves conduct at 0.65 V
.ends cp
