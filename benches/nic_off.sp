* nic_off: one NIC unit switched off across the tank

* Supplies and bias
vdd vdd 0 {vdd}
vgb gb_source 0 {vdd * 0.5}
rgb gb_source gb 1k

* Unit off
* fb and hold at vdd turn the bleeds, the follower bias and the hold
* switches off and on as in the off state; the tails are open.
rsp sp 0 1meg
rsn sn 0 1meg

* Tank nodes at vdd with 1 V differential
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180

xnic lp ln sp sn vdd vdd gb vdd 0 vco_nic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 1.95e9 2.0e9
let y = (i(vln) - i(vlp)) / 2
let c_off = imag(y) / (2 * pi * frequency)
let g_off = real(y)
wrdata nic_off.txt c_off g_off
.endc
.end
