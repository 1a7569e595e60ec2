* model_tank: the varactor branch against vtune
* benches/model.py puts the models and the cells ahead of this file and sets
* the list tunes, in mV.

* Supplies and tank drive
* lp and ln sit at vdd with 1 V of differential AC between them.
vdd vdd 0 {vdd}
vtune vtune 0 0
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180
xtank lp ln vtune vdd 0 vco_tank

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Step vtune over the table
* The gate's share of the swing is the divider that the coupling MIM makes
* with the varactor; the model scales the large-signal swing by it.
foreach tune $tunes
  let volts = $tune / 1000
  alter vtune dc = $&volts
  op
  ac lin 1 1.8e9 1.8e9
  let y = (i(vln) - i(vlp)) / 2
  let c_branch = imag(y) / (2 * pi * real(frequency))
  let g_branch = real(y)
  let ratio = mag(v(xtank.gp)) / 0.5
  wrdata tank_{$tune}.txt c_branch g_branch ratio
  destroy all
end
.endc
.end
