.subckt coil tankp tankn ctap vss

* the kit has no inductor, so this is a plain R, L and C model and is never drawn

* half toward tankp
lp tankp np 0.74n $ 1.48 nH differential, under the 1.5 nH allowed so the top band clears 6.45 GHz at slow
rp np ctap 2.705 $ Q of 11 at 6.4 GHz

* half toward tankn
ln tankn nn 0.74n $ 1.48 nH differential, under the 1.5 nH allowed so the top band clears 6.45 GHz at slow
rn nn ctap 2.705 $ Q of 11 at 6.4 GHz

* oxide and substrate
cp tankp vss 15f $ estimated winding capacitance to substrate
cn tankn vss 15f $ estimated winding capacitance to substrate
cc ctap vss 10f $ estimated centre tap capacitance to substrate
.ends coil
