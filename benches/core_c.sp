* core_c: capacitance of the core across the tank at code 0
.include benches/fixture.spice
.include cells/vco_core.spice

* Supplies and tank drive
* lp and ln sit at vdd with 1 V of differential AC between them.
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180
xreference iref vdd bench_reference

* Enabled at code 0
ven en_b 0 0
xinv_en en_b en vlogic 0 bench_inverter
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* Core, with the pair's tail gate on nbias
vtune_source vtune 0 0.2
xcore lp ln vtune iref en d3 d2 d1 d0 nbias nbias vdd 0 vco_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Band top, vtune 0.2 V
op
ac dec 100 1.95e9 2.0e9
let y = (i(vln) - i(vlp)) / 2
let c_top = imag(y) / (2 * pi * frequency)
let g_top = real(y)
wrdata core_c_top.txt c_top g_top

* Band bottom, vtune 1.6 V
alter vtune_source dc = 1.6
op
ac dec 100 1.95e9 2.0e9
let y = (i(vln) - i(vlp)) / 2
let c_bottom = imag(y) / (2 * pi * frequency)
let g_bottom = real(y)
wrdata core_c_bottom.txt c_bottom g_bottom
.endc
.end
