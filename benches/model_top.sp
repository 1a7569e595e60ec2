* model_top: the whole VCO across the tank at code 0
* benches/model.py puts the models, the cells, the top and the fixture ahead
* of this file and sets the list tunes, in mV.

* Supplies and tank drive
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vlp lp 0 dc {vdd} ac 0.5
vln ln 0 dc {vdd} ac 0.5 180
xreference iref vdd bench_reference
vtune_source vtune 0 0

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

* Device under test with its output loads
xvco vdd 0 iref en vtune d3 d2 d1 d0 lp ln outp outn fdiv kainic_vco
c_outp outp 0 30f
c_outn outn 0 30f
c_fdiv fdiv 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep frequency at each vtune of the list
foreach tune $tunes
  let volts = $tune / 1000
  alter vtune_source dc = $&volts
  op
  ac lin 10 1.2e9 3.0e9
  let y = (i(vln) - i(vlp)) / 2
  let g = real(y)
  let b = imag(y)
  wrdata top_{$tune}.txt g b
  destroy all
end
.endc
.end
