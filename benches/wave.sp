* wave: start-up from enable at one code and vtune
* benches/drive.py puts the models, the cells, the top and the fixture ahead
* of this file, with the parameters bit3 to bit0, tune and stop, and sets
* the list probes of the inner nodes that it measures.

* Supplies and tuning
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vtune_source tune_in 0 dc {tune}

* Code held from the start, enable at 1 ns
* The complements feed the bench inverters.
ven en_b 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vd3 d3_b 0 {vdd * (1 - bit3)}
vd2 d2_b 0 {vdd * (1 - bit2)}
vd1 d1_b 0 {vdd * (1 - bit1)}
vd0 d0_b 0 {vdd * (1 - bit0)}

* Device under test
xbench vdd vlogic tune_in en_b d3_b d2_b d1_b d0_b lp ln outp outn fdiv en d3 d2 d1 d0 bench_kainic

.tran 10p {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save lp ln d3 d2 d1 d0 $probes
run

* Write the run
let vd = v(lp) - v(ln)
let b3 = v(d3)
let b2 = v(d2)
let b1 = v(d1)
let b0 = v(d0)
wrdata startup.txt vd b3 b2 b1 b0 $probes
.endc
