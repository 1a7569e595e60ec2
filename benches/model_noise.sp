* model_noise: noise of the tank and the pair behind the phase-noise estimate
* benches/model.py puts the models, the cells and the fixture ahead of this
* file with the parameters tune and tail.

* Supplies and tuning
vdd vdd 0 {vdd}
vtune vtune 0 {tune}

* Tank with the pair at the loop's tail gate
* The pair's tail gate sits where the loop holds it at the swing, so .noise
* sees the pair at its working current, though not switching.
xinductor lp ln vdd bench_inductor
xtank lp ln vtune vdd 0 vco_tank
xpair lp ln ptail 0 vco_pair
vptail ptail 0 {tail}
i_probe lp ln dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* Use the default sparse solver
* KLU returns wrong noise densities, so this deck turns it off.
option sparse

* Refer every source to a current across the tank
noise v(lp, ln) i_probe lin 1 1.8g 1.8g 1
setplot noise1
let inoise_total = inoise_spectrum
wrdata tank_noise.txt inoise_total
.endc
.end
