* nic_unit: one NIC unit under a large differential sine
.include benches/fixture.spice

* Drive settings, stepped by alterparam
.param enabled=1 switched=0 millivolts=450 megahertz=1950

* Supplies and reference
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vunit vdd vdd_unit 0
xreference iref vdd bench_reference

* Differential sine on the tank nodes
* Each side sees half the peak differential amplitude through 2 ohm.
vlp drive_p 0 dc {vdd} sin({vdd} {millivolts * 0.5e-3} {megahertz * 1e6})
vln drive_n 0 dc {vdd} sin({vdd} {-millivolts * 0.5e-3} {megahertz * 1e6})
rlp drive_p lp 2
rln drive_n ln 2

* Logic inputs through kit inverters
* With switched=1, en rises at 1 ns as in the oscillator's decks, so the
* unit's bias starts from off under full drive.
ven en_b 0 pwl(0 {switched * vdd} 1n {switched * vdd} 1.2n 0)
vd0 d0_b 0 {vdd - enabled * vdd}
vd1 d1_b 0 {vdd}
vd2 d2_b 0 {vdd}
vd3 d3_b 0 {vdd}
xinv_en en_b en vlogic 0 bench_inverter
xinv_d0 d0_b d0 vlogic 0 bench_inverter
xinv_d1 d1_b d1 vlogic 0 bench_inverter
xinv_d2 d2_b d2 vlogic 0 bench_inverter
xinv_d3 d3_b d3 vlogic 0 bench_inverter

* Mirror at code 1, and the unit on bit 0
* The tails of bits 1 to 3 stay off, so their drains only need a path to vss.
* A 0 V source senses the tail current on the lp side.
xmirror iref en d3 d2 d1 d0 tail_p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 h0 h1 h2 h3 nbias gb vdd 0 vco_mirror
xnic lp ln s0p s0n f0 h0 gb vdd_unit 0 vco_nic
vtail s0p tail_p 0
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
option tmax=3p

* Run every state, frequency and amplitude
* Each point starts from its own operating point and runs 8 ns, so the
* last 10 cycles lie well after the drive starts.
foreach state 1 0
  foreach frequency 1950 2450
    foreach amplitude 50 200 450 600
      alterparam enabled = $state
      alterparam megahertz = $frequency
      alterparam millivolts = $amplitude
      reset
      save v(lp) v(ln) i(vlp) i(vln) i(vunit) i(vtail) v(s0p) v(s0n) v(xnic.dp) v(xnic.dn)
      tran 3p 8n
      let vds_m1p = v(xnic.dp) - v(s0p)
      let vds_m1n = v(xnic.dn) - v(s0n)
      let current_p = -i(vlp)
      let current_n = -i(vln)
      let current_unit = i(vunit)
      let current_tail = i(vtail)
      wrdata nic_unit_{$state}_{$frequency}_{$amplitude}.txt v(lp) v(ln) current_p current_n current_unit vds_m1p vds_m1n v(s0p) v(s0n) current_tail
      destroy all
    end
  end
end

* Switch the unit on under drive
* A code step turns a unit on while the tank swings. Its tail gate, its
* follower inputs (100 kohm on 0.4 pF) and gb then take tens of ns to settle,
* and the oscillator sees the unit during that time. These runs last one
* reference cycle (62.5 ns) after en rises.
alterparam enabled = 1
alterparam switched = 1
alterparam millivolts = 450
foreach frequency 1950 2450
  alterparam megahertz = $frequency
  reset
  save v(lp) v(ln) i(vlp) i(vln) i(vunit) i(vtail) v(s0p) v(s0n) v(xnic.dp) v(xnic.dn)
  tran 3p 63.5n
  let vds_m1p = v(xnic.dp) - v(s0p)
  let vds_m1n = v(xnic.dn) - v(s0n)
  let current_p = -i(vlp)
  let current_n = -i(vln)
  let current_unit = i(vunit)
  let current_tail = i(vtail)
  wrdata nic_unit_switch_{$frequency}.txt v(lp) v(ln) current_p current_n current_unit vds_m1p vds_m1n v(s0p) v(s0n) current_tail
  destroy all
end
.endc
.end
