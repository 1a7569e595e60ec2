* nic_ac: flatness of the switched NIC cancellation
.include benches/fixture.spice

* Code bits, stepped by alterparam
.param b0=0 b1=0 b2=0 b3=0

* Supplies and tank drive
* lp and ln sit at vdd with 1 V of differential AC between them.
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180
xreference iref vdd bench_reference

* Logic inputs through kit inverters
ven en_b 0 0
vd0 d0_b 0 {vdd - b0 * vdd}
vd1 d1_b 0 {vdd - b1 * vdd}
vd2 d2_b 0 {vdd - b2 * vdd}
vd3 d3_b 0 {vdd - b3 * vdd}
xinv_en en_b en vlogic 0 bench_inverter
xinv_d0 d0_b d0 vlogic 0 bench_inverter
xinv_d1 d1_b d1 vlogic 0 bench_inverter
xinv_d2 d2_b d2 vlogic 0 bench_inverter
xinv_d3 d3_b d3 vlogic 0 bench_inverter

* Core, with the pair's tail gate on nbias
* The tank and the pair are linear here and drop out of Y_k - Y_0, so the
* switched admittance is that of the units with their wiring in the core.
vtune_source tune_in 0 0.2
rtune tune_in vtune 1k
xcore lp ln vtune iref en d3 d2 d1 d0 nbias nbias vdd 0 vco_core

.control
set wr_singlescale
set wr_vecnames

* Step every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let bit = c % 2
  alterparam b0 = $&bit
  let bit = floor(c / 2) % 2
  alterparam b1 = $&bit
  let bit = floor(c / 4) % 2
  alterparam b2 = $&bit
  let bit = floor(c / 8) % 2
  alterparam b3 = $&bit
  reset
  op
  ac lin 19 0.1e9 1.9e9
  let y = (i(vln) - i(vlp)) / 2
  let g = real(y)
  let b = imag(y)
  wrdata nic_{$code}.txt g b
  destroy all
end
.endc
.end
