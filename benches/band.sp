* band: code sweep at one vtune
* benches/drive.py puts the models, the cells, the top, the fixture and the
* sweep sources ahead of this file, with the parameters tune, warmup, dwell
* and stop. The band, current and wave benches run it.

* Supplies and tuning
* Bench inverters run from vlogic, so vdd carries the IP's current alone.
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vtune_source tune_in 0 dc {tune}

* Device under test
xbench vdd vlogic tune_in en_b d3_b d2_b d1_b d0_b lp ln outp outn fdiv en d3 d2 d1 d0 bench_kainic

.tran 10p {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save lp ln d3 d2 d1 d0 vdd#branch
run

* Write the sweep
let vd = v(lp) - v(ln)
let b3 = v(d3)
let b2 = v(d2)
let b1 = v(d1)
let b0 = v(d0)
let ivdd = -i(vdd)
wrdata sweep.txt vd b3 b2 b1 b0 ivdd
.endc
