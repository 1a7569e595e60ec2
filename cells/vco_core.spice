* vco_core
.subckt vco_core lp ln vtune iref en d3 d2 d1 d0 ptail nbias vdd vss

* Bias and switched NIC tails
xmirror iref en d3 d2 d1 d0 s0p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 h0 h1 h2 h3 nbias gb vdd vss vco_mirror

* Pair and tank
xpair lp ln ptail vss vco_pair
xtank lp ln vtune vdd vss vco_tank

* NIC units, 1, 2, 4 and 8 on bits 0 to 3
* The units of one bit share their tails' drains, so they act as one wider unit.
xnic0  lp ln s0p s0n f0 h0 gb vdd vss vco_nic
xnic1  lp ln s1p s1n f1 h1 gb vdd vss vco_nic
xnic2  lp ln s1p s1n f1 h1 gb vdd vss vco_nic
xnic3  lp ln s2p s2n f2 h2 gb vdd vss vco_nic
xnic4  lp ln s2p s2n f2 h2 gb vdd vss vco_nic
xnic5  lp ln s2p s2n f2 h2 gb vdd vss vco_nic
xnic6  lp ln s2p s2n f2 h2 gb vdd vss vco_nic
xnic7  lp ln s3p s3n f3 h3 gb vdd vss vco_nic
xnic8  lp ln s3p s3n f3 h3 gb vdd vss vco_nic
xnic9  lp ln s3p s3n f3 h3 gb vdd vss vco_nic
xnic10 lp ln s3p s3n f3 h3 gb vdd vss vco_nic
xnic11 lp ln s3p s3n f3 h3 gb vdd vss vco_nic
xnic12 lp ln s3p s3n f3 h3 gb vdd vss vco_nic
xnic13 lp ln s3p s3n f3 h3 gb vdd vss vco_nic
xnic14 lp ln s3p s3n f3 h3 gb vdd vss vco_nic
.ends vco_core
