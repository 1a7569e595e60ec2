* alc: amplitude loop response to a code step and a vtune step
.include cells/kainic_vco.spice
.include benches/fixture.spice

* Timing
* Enable rises at 1 ns, the step comes once the swing has settled, and the
* run ends long enough after it for a settled value.
.param warmup=120n edge=0.2n tune_edge=5n

* Step selection, changed between the runs by alterparam
.param code_step=1 tune_step=0

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Enable and code
* The code bits leave as complements for the bench inverters.
ven en_b 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
vd3 d3_b 0 {vdd}
vd2 d2_b 0 pwl(0 {vdd} {warmup} {vdd} {warmup+edge} {vdd*(1-code_step)})
vd1 d1_b 0 pwl(0 {vdd} {warmup} {vdd} {warmup+edge} {vdd*(1-code_step)})
vd0 d0_b 0 pwl(0 {vdd} {warmup} {vdd} {warmup+edge} {vdd*(1-code_step)})

* Tuning through the fixture's 1 kohm
vtune_source tune_in 0 pwl(0 0.2 {warmup} 0.2 {warmup+tune_edge} {0.2+1.4*tune_step})

* Device under test
xbench vdd vlogic tune_in en_b d3_b d2_b d1_b d0_b lp ln outp outn fdiv en d3 d2 d1 d0 bench_kainic

.control
set wr_singlescale
set wr_vecnames
option interp
save lp ln d0 tune_in xbench.xvco.ptail

* Code step from 0 to 7 at vtune 0.2 V
echo alc: code step from 0 to 7 at vtune 0.2 V
tran 10p 220n
let vd = v(lp) - v(ln)
let control = v(d0)
let gate = v(xbench.xvco.ptail)
wrdata alc_code.txt vd control gate
destroy all

* Vtune step from 0.2 to 1.6 V at code 0
echo alc: vtune step from 0.2 to 1.6 V at code 0
alterparam code_step = 0
alterparam tune_step = 1
reset
tran 10p 220n
let vd = v(lp) - v(ln)
let control = v(tune_in)
let gate = v(xbench.xvco.ptail)
wrdata alc_tune.txt vd control gate
.endc
.end
