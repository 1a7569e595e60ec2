* model_loop: the amplitude loop's detector against a driven tank
* benches/model.py puts the models, the cells and the fixture ahead of this
* file and sets the list amplitudes, in mV of differential peak.

.param millivolts=450

* Supplies and reference
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xreference iref vdd bench_reference

* Tank nodes driven at 1.8 GHz through 2 ohm
vlp drive_p 0 dc {vdd} sin({vdd} {millivolts * 0.5e-3} 1.8e9)
vln drive_n 0 dc {vdd} sin({vdd} {-millivolts * 0.5e-3} 1.8e9)
rlp drive_p lp 2
rln drive_n ln 2

* Enabled at code 0
ven en_b 0 0
vd0 d0_b 0 {vdd}
vd1 d1_b 0 {vdd}
vd2 d2_b 0 {vdd}
vd3 d3_b 0 {vdd}
xinv_en en_b en vlogic 0 bench_inverter
xinv_d0 d0_b d0 vlogic 0 bench_inverter
xinv_d1 d1_b d1 vlogic 0 bench_inverter
xinv_d2 d2_b d2 vlogic 0 bench_inverter
xinv_d3 d3_b d3 vlogic 0 bench_inverter

* Mirror for nbias, the pair as the loop's load, and the loop
xmirror iref en d3 d2 d1 d0 s0p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 h0 h1 h2 h3 nbias gb vdd 0 vco_mirror
rs0p s0p 0 1meg
rs0n s0n 0 1meg
rs1p s1p 0 1meg
rs1n s1n 0 1meg
rs2p s2p 0 1meg
rs2n s2n 0 1meg
rs3p s3p 0 1meg
rs3n s3n 0 1meg
xpair lp ln ptail 0 vco_pair
xalc lp ln nbias en ptail vdd 0 vco_alc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run each drive amplitude for 40 ns
* The detector settles within about 20 ns, and the model reads its last 10 ns.
foreach amplitude $amplitudes
  alterparam millivolts = $amplitude
  reset
  save v(xalc.peak) v(xalc.replica) v(ptail)
  tran 20p 40n
  let peak = v(xalc.peak)
  let replica = v(xalc.replica)
  let tail = v(ptail)
  wrdata loop_{$amplitude}.txt peak replica tail
  destroy all
end
.endc
.end
