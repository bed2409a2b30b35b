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
* the loads return to vdd and the pairs have no current source, so the high level stays near vdd in every
* mode and at every corner, and the selected pair's strength sets only the swing
xrx1 vdd postp vss rppd w=1u l=3u b=0 $ 0.8 kohm, 0.5 V swing from the /1 pair at 6.4 GHz at the slow corner
xrx2 vdd postn vss rppd w=1u l=3u b=0 $ 0.8 kohm, 0.5 V swing from the /1 pair at 6.4 GHz at the slow corner
xmx1a postn tankp xs1 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ on the tank
xmx1b postp tankn xs1 vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ on the tank
xmx1c xs1 en1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ enable switch, low drop at 1 mA
xmx2a postn asp xs2 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA
xmx2b postp asn xs2 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA
xmx2c xs2 en2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ enable switch, low drop at 1 mA
xmx3a postn bsp xs3 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA
xmx3b postp bsn xs3 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ steers 1 mA
xmx3c xs3 en4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ enable switch, low drop at 1 mA

* clock for the select logic
xcc bsp ckg cap_cmim w=8u l=8u $ 100 fF against 10 fF of gate
xrcc ckg cka vss rppd w=0.5u l=40u b=0 $ 20 kohm self bias
xmckap cka ckg vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 $ long l for gain at 105 C
xmckan cka ckg vss vss sg13_lv_nmos w=2u l=0.25u ng=1 $ long l for gain at 105 C
xrcc2 cka ckc vss rppd w=0.5u l=40u b=0 $ keeps the second stage centred too
xmckcp ckc cka vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 $ long l for gain at 105 C
xmckcn ckc cka vss vss sg13_lv_nmos w=2u l=0.25u ng=1 $ long l for gain at 105 C
xmckdp ckb ckc vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ drives five flops
xmckdn ckb ckc vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ drives five flops
xmckep ck ckb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 $ drives five flops
xmcken ck ckb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ drives five flops

* reset
xmrsp rst rst_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drives two flops
xmrsn rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two flops

* request synchroniser
xmfs1an div_req ckb fs1m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1ap div_req ck fs1m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1bp fs1m2 fs1m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1bn fs1m2 fs1m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1cp fs1m3 fs1m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs1cn fs1m3 fs1m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs1dn fs1m3 ck fs1m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs1dp fs1m3 ckb fs1m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs1en fs1m2 ck fs1s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1ep fs1m2 ckb fs1s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1fp req1 fs1s1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1fn req1 fs1s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs1gp fs1s3 req1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs1gn fs1s3 req1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs1hn fs1s3 ckb fs1s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs1hp fs1s3 ck fs1s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs2an req1 ckb fs2m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2ap req1 ck fs2m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2bp fs2m2 fs2m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2bn fs2m2 fs2m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2cp fs2m3 fs2m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs2cn fs2m3 fs2m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs2dn fs2m3 ck fs2m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs2dp fs2m3 ckb fs2m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs2en fs2m2 ck fs2s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2ep fs2m2 ckb fs2s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2fp req2 fs2s1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2fn req2 fs2s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs2gp fs2s3 req2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs2gn fs2s3 req2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs2hn fs2s3 ckb fs2s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs2hp fs2s3 ck fs2s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs3an req2 ckb fs3m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3ap req2 ck fs3m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3bp fs3m2 fs3m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3bn fs3m2 fs3m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3cp fs3m3 fs3m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs3cn fs3m3 fs3m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs3dn fs3m3 ck fs3m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs3dp fs3m3 ckb fs3m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs3en fs3m2 ck fs3s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3ep fs3m2 ckb fs3s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3fp req3 fs3s1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3fn req3 fs3s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfs3gp fs3s3 req3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs3gn fs3s3 req3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfs3hn fs3s3 ckb fs3s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfs3hp fs3s3 ck fs3s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate

* toggle detect
xmti2p req2b req2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmti2n req2b req2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmti3p req3b req3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmti3n req3b req3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmtx1n req3 req2 same vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmtx1p req3 req2b same vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmtx2n req3b req2b same vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmtx2p req3b req2 same vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmtglp load same vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ restores the pass-gate level
xmtgln load same vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ restores the pass-gate level

* select register
xmld0n div_sel0 load d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmld0p div_sel0 same d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmhd0n sel0 same d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmhd0p sel0 load d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0an d0 ckb fq0m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0ap d0 ck fq0m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0bpa fq0m2 fq0m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0bpb fq0m2 rst_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0bna fq0m2 fq0m1 fq0bx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0bnb fq0bx rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0cp fq0m3 fq0m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq0cn fq0m3 fq0m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq0dn fq0m3 ck fq0m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfq0dp fq0m3 ckb fq0m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfq0en fq0m2 ck fq0s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0ep fq0m2 ckb fq0s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0fpa fq0fx fq0s1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0fpb sel0 rst fq0fx vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0fna sel0 fq0s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0fnb sel0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq0gp fq0s3 sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq0gn fq0s3 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq0hn fq0s3 ckb fq0s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfq0hp fq0s3 ck fq0s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmld1n div_sel1 load d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmld1p div_sel1 same d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmhd1n sel1 same d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmhd1p sel1 load d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1an d1 ckb fq1m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1ap d1 ck fq1m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1bpa fq1m2 fq1m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1bpb fq1m2 rst_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1bna fq1m2 fq1m1 fq1bx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1bnb fq1bx rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1cp fq1m3 fq1m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq1cn fq1m3 fq1m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq1dn fq1m3 ck fq1m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfq1dp fq1m3 ckb fq1m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfq1en fq1m2 ck fq1s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1ep fq1m2 ckb fq1s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1fpa fq1fx fq1s1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1fpb sel1 rst fq1fx vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1fna sel1 fq1s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1fnb sel1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmfq1gp fq1s3 sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq1gn fq1s3 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
xmfq1hn fq1s3 ckb fq1s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeper gate
xmfq1hp fq1s3 ck fq1s1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeper gate

* decode
xmdc0p sel0b sel0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmdc0n sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmdn1pa dn1x sel1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drives an 8 um enable switch
xmdn1pb en1 sel0 dn1x vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drives an 8 um enable switch
xmdn1na en1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives an 8 um enable switch
xmdn1nb en1 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives an 8 um enable switch
xmdn2pa dn2x sel1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drives an 8 um enable switch
xmdn2pb en2 sel0b dn2x vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drives an 8 um enable switch
xmdn2na en2 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives an 8 um enable switch
xmdn2nb en2 sel0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives an 8 um enable switch
xmdc1p sel1b sel1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ logic at 1.6 GHz
xmdc1n sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic at 1.6 GHz
xmdc4p en4 sel1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ drives an 8 um enable switch
xmdc4n en4 sel1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives an 8 um enable switch
.ends postdiv
