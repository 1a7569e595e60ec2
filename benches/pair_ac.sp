* pair_ac: the cross-coupled pair's admittance across the tank at its bias

* Supplies and tail bias
* A diode-connected copy of the tail M3 sets ptail for the budget's 3.7 mA
* at every corner, as the amplitude loop would at vtune 1.6 V.
vdd vdd 0 {vdd}
ibias vdd ptail 3.7m
xreplica ptail ptail 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* Tank nodes at vdd with 1 V differential
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180

xpair lp ln ptail 0 vco_pair

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_ma = -(i(vlp) + i(vln)) * 1e3
print tail_ma
ac lin 3 1.9e9 2.0e9
let y = (i(vln) - i(vlp)) / 2
let c_pair = imag(y) / (2 * pi * real(frequency))
let g_pair = real(y)
wrdata pair_ac.txt c_pair g_pair
.endc
.end
