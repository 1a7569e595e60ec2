* tank_ac: the varactor tank's admittance across lp and ln at both vtune ends

* Supplies and vtune
vdd vdd 0 {vdd}
vtune vtune 0 0.2

* Tank nodes at vdd with 1 V differential
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180

xtank lp ln vtune vdd 0 vco_tank

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep each vtune end from 1.9 to 2.0 GHz
ac lin 3 1.9e9 2.0e9
let y = (i(vln) - i(vlp)) / 2
let c_tank = imag(y) / (2 * pi * real(frequency))
let g_tank = real(y)
wrdata tank_low.txt c_tank g_tank
alter vtune dc = 1.6
ac lin 3 1.9e9 2.0e9
let y = (i(vln) - i(vlp)) / 2
let c_tank = imag(y) / (2 * pi * real(frequency))
let g_tank = real(y)
wrdata tank_high.txt c_tank g_tank
.endc
.end
