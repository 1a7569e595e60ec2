* nic_noise: noise that one switched-on NIC unit injects into the tank
.include benches/fixture.spice

* Supplies and reference
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xreference iref vdd bench_reference

* Tank load
* The fixture's inductor with its centre tap on vdd holds lp and ln at vdd.
* The 2.1 pF stands for the rest of the tank and tunes it near 1.95 GHz.
* It makes no noise and moves no figure, since every figure is referred to
* a current source across lp and ln.
xinductor lp ln vdd bench_inductor
c_tank lp ln 2.1p

* Unit state, stepped by alterparam
.param switched_on=1

* Noise input
* .noise refers the output to this source, so inoise is the equivalent
* differential current across the tank in A^2/Hz.
i_probe lp ln dc 0 ac 1

* Logic inputs through kit inverters
* en is high, and d0 follows switched_on, so bit 0 drives the unit when on.
ven en_b 0 0
vd0 d0_b 0 {vdd - switched_on * vdd}
vd1 d1_b 0 {vdd}
vd2 d2_b 0 {vdd}
vd3 d3_b 0 {vdd}
xinv_en en_b en vlogic 0 bench_inverter
xinv_d0 d0_b d0 vlogic 0 bench_inverter
xinv_d1 d1_b d1 vlogic 0 bench_inverter
xinv_d2 d2_b d2 vlogic 0 bench_inverter
xinv_d3 d3_b d3 vlogic 0 bench_inverter

* Mirror at code 1, and the unit on bit 0
* The same wiring as the nic_unit bench, without its current sense source.
xmirror iref en d3 d2 d1 d0 s0p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 h0 h1 h2 h3 nbias gb vdd 0 vco_mirror
xnic lp ln s0p s0n f0 h0 gb vdd 0 vco_nic
rs1p s1p 0 1meg
rs1n s1n 0 1meg
rs2p s2p 0 1meg
rs2n s2n 0 1meg
rs3p s3p 0 1meg
rs3n s3n 0 1meg
rnbias nbias 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* Use the default sparse solver
* KLU returns wrong noise densities, so this deck turns it off.
option sparse

* Run the unit on, then off
* One point at 1.95 GHz each, with every source's density in the noise1 plot.
* The off run shows what each of the other units adds at code 0.
foreach state 1 0
  alterparam switched_on = $state
  reset
  noise v(lp, ln) i_probe lin 1 1.95g 1.95g 1
  setplot noise1
  wrdata nic_noise_{$state}.txt all
  echo nic_noise: noise run with switched_on $state written
  destroy all
end
.endc
.end
