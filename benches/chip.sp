* chip: whole circuit with its search logic, from reset through the first decision
.include cells/kainic_vco.spice
.include benches/fixture.spice

* Reference clock and reset
* clk_ref is 16 MHz with 1 ns edges through 50 ohm. rst_n rises at 100 ns,
* after the VCO has started at the reset code 0. The first trial sets code 7
* two cycles later and decides ten cycles after that, near 833 ns.
.param period=62.5n edge=0.2n release=100n

* Supplies and tuning
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vtune_source tune_in 0 dc 0.2

* Device under test
xbench vdd vlogic tune_in en_b d3_b d2_b d1_b d0_b lp ln outp outn fdiv en d3 d2 d1 d0 bench_kainic

* Enable at 1 ns
ven en_b 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)

* Clock and reset sources
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
rclk clk_source clk_ref 50
cclk clk_ref 0 20f
vrst rst_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rrst rst_source rst_n 50
crst rst_n 0 20f

* Logic through d_cosim
* The code leaves as complements so that the bench inverters return it.
ain [clk_ref rst_n fdiv] [clk_d rst_d fdiv_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acal [clk_d rst_d fdiv_d] [~c3 ~c2 ~c1 ~c0 busy done err k6 k5 k4 k3 k2 k1 k0] calibration
.model calibration d_cosim simulation="$ROOT/build/cosim/vco_cal_cosim.so"
aout [c3 c2 c1 c0] [d3_b d2_b d1_b d0_b] to_analog
aflags [busy done err k6 k5 k4 k3 k2 k1 k0] [busy_a done_a err_a k6_a k5_a k4_a k3_a k2_a k1_a k0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

.control
set wr_singlescale
set wr_vecnames
option interp
save lp ln d3 d2 d1 d0 busy_a err_a k6_a k5_a k4_a k3_a k2_a k1_a k0_a
tran 10p 920n
let vd = v(lp) - v(ln)
let b3 = v(d3)
let b2 = v(d2)
let b1 = v(d1)
let b0 = v(d0)
* Name the logic levels apart from the digital nodes, which shadow them
let busy_level = v(busy_a)
let err_level = v(err_a)
let count_6 = v(k6_a)
let count_5 = v(k5_a)
let count_4 = v(k4_a)
let count_3 = v(k3_a)
let count_2 = v(k2_a)
let count_1 = v(k1_a)
let count_0 = v(k0_a)
wrdata chip.txt vd b3 b2 b1 b0 busy_level err_level count_6 count_5 count_4 count_3 count_2 count_1 count_0
.endc
.end
