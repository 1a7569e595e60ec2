* model_loop_noise: noise of a unit and of the loop's detector
* benches/model.py puts the models, the cells and the fixture ahead of this
* file.

.param switched_on=1

* Supplies and reference
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
xreference iref vdd bench_reference

* Logic inputs, unit on bit 0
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

* One NIC unit on its own inductor
* The 2.1 pF stands for the rest of the tank. Every figure is referred to a
* current across up and un, so it moves none.
xunit_inductor up un vdd bench_inductor
c_unit up un 2.1p
xmirror iref en d3 d2 d1 d0 s0p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 h0 h1 h2 h3 nbias gb vdd 0 vco_mirror
xnic up un s0p s0n f0 h0 gb vdd 0 vco_nic
rs1p s1p 0 1meg
rs1n s1n 0 1meg
rs2p s2p 0 1meg
rs2n s2n 0 1meg
rs3p s3p 0 1meg
rs3n s3n 0 1meg
i_unit_probe up un dc 0 ac 1

* Amplitude loop with its tank nodes at vdd
* The noise run needs an input with an AC value; the loop's output noise
* alone is read.
xalc vdd vdd nbias en loop_tail vdd 0 vco_alc
c_loop_tail loop_tail 0 1p
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* Use the default sparse solver
* KLU returns wrong noise densities, so this deck turns it off.
option sparse

* Detector and level at 1 MHz
noise v(xalc.peak, xalc.replica) vnoise_input lin 1 1meg 1meg 1
setplot noise1
let loop_onoise_total = onoise_spectrum
wrdata loop_noise.txt loop_onoise_total
destroy all

* One unit on, less the same unit off
foreach state 1 0
  alterparam switched_on = $state
  reset
  noise v(up, un) i_unit_probe lin 1 1.8g 1.8g 1
  setplot noise1
  let unit_inoise = inoise_spectrum
  wrdata unit_noise_{$state}.txt unit_inoise
  destroy all
end
.endc
.end
