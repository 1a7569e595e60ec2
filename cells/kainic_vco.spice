* kainic_vco
.subckt kainic_vco vdd vss iref en vtune d3 d2 d1 d0 lp ln outp outn fdiv

* Bias and switched NIC tails
xmirror iref en d3 d2 d1 d0 s0p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 nbias gb vdd vss vco_mirror

* Core
xpair lp ln ptail vss vco_pair
xtank lp ln vtune vdd vss vco_tank

* Amplitude loop on the pair's tail
xalc lp ln nbias en ptail vdd vss vco_alc

* NIC units, 1, 2, 4 and 8 on bits 0 to 3
xnic0  lp ln s0p s0n f0 gb vdd vss vco_nic
xnic1  lp ln s1p s1n f1 gb vdd vss vco_nic
xnic2  lp ln s1p s1n f1 gb vdd vss vco_nic
xnic3  lp ln s2p s2n f2 gb vdd vss vco_nic
xnic4  lp ln s2p s2n f2 gb vdd vss vco_nic
xnic5  lp ln s2p s2n f2 gb vdd vss vco_nic
xnic6  lp ln s2p s2n f2 gb vdd vss vco_nic
xnic7  lp ln s3p s3n f3 gb vdd vss vco_nic
xnic8  lp ln s3p s3n f3 gb vdd vss vco_nic
xnic9  lp ln s3p s3n f3 gb vdd vss vco_nic
xnic10 lp ln s3p s3n f3 gb vdd vss vco_nic
xnic11 lp ln s3p s3n f3 gb vdd vss vco_nic
xnic12 lp ln s3p s3n f3 gb vdd vss vco_nic
xnic13 lp ln s3p s3n f3 gb vdd vss vco_nic
xnic14 lp ln s3p s3n f3 gb vdd vss vco_nic

* Output chain
xbuf lp ln bp bn nbias vdd vss vco_buf
xdiv2 bp bn outp outn nbias vdd vss div2_cml
xdiv8 outp outn fdiv vdd vss div8_tspc

.ends kainic_vco
