* model_unit: one NIC unit on and off, small and large signal
* benches/model.py puts the models, the cells and the fixture ahead of this
* file and sets the list amplitudes, in mV of differential peak.

* Drive settings, stepped by alterparam
.param switched_on=1 millivolts=450 megahertz=1800

* Supplies and reference
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xreference iref vdd bench_reference

* Tank nodes
* One source a side carries the AC drive for .ac and a sine for .tran, each
* through 2 ohm, so the admittance is taken against v(lp) - v(ln).
vlp drive_p 0 dc {vdd} ac 0.5 sin({vdd} {millivolts * 0.5e-3} {megahertz * 1e6})
vln drive_n 0 dc {vdd} ac 0.5 180 sin({vdd} {-millivolts * 0.5e-3} {megahertz * 1e6})
rlp drive_p lp 2
rln drive_n ln 2

* Logic inputs through kit inverters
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
option tmax=3p

* Run each state small and large
* The transient runs last 8 ns, so their last 10 cycles at 1.8 GHz lie well
* after the drive starts.
foreach state 1 0
  alterparam switched_on = $state
  reset
  op
  ac dec 20 0.1g 4g
  let y = ((i(vln) - i(vlp)) / 2) / (v(lp) - v(ln))
  let g = real(y)
  let b = imag(y)
  wrdata unit_ac_{$state}.txt g b
  destroy all
  foreach amplitude $amplitudes
    alterparam millivolts = $amplitude
    reset
    save v(lp) v(ln) i(vlp) i(vln)
    tran 3p 8n
    let current_p = -i(vlp)
    let current_n = -i(vln)
    wrdata unit_tran_{$state}_{$amplitude}.txt v(lp) v(ln) current_p current_n
    destroy all
  end
end
.endc
.end
