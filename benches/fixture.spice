* Bench fixture for kainic_vco

* Off-chip inductor
* 3 nH as two uncoupled halves, Q 10 at 1.82 GHz, 50 fF of pad and trace per end
.subckt bench_inductor lp ln tap
l_p tap mid_p 1.5n
r_p mid_p lp 1.715
l_n tap mid_n 1.5n
r_n mid_n ln 1.715
c_p lp 0 50f
c_n ln 0 50f
.ends bench_inductor

* Kit-transistor inverter for logic inputs
.subckt bench_inverter in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

* Reference current with its source impedance
.subckt bench_reference iref vdd
i_ref vdd iref 200u
r_source iref 0 1meg
c_source iref 0 1p
.ends bench_reference

* kainic_vco in its bench
* Logic inputs arrive as complements and pass through kit inverters, vtune
* through 1 kohm, outputs carry their next stage's load.
.subckt bench_kainic vdd vlogic tune_in en_b d3_b d2_b d1_b d0_b lp ln outp outn fdiv en d3 d2 d1 d0
xreference iref vdd bench_reference
rtune tune_in vtune 1k
xvco vdd 0 iref en vtune d3 d2 d1 d0 lp ln outp outn fdiv kainic_vco
xinductor lp ln vdd bench_inductor
c_outp outp 0 30f
c_outn outn 0 30f
c_fdiv fdiv 0 5f
xinv_en en_b en vlogic 0 bench_inverter
xinv_d3 d3_b d3 vlogic 0 bench_inverter
xinv_d2 d2_b d2 vlogic 0 bench_inverter
xinv_d1 d1_b d1 vlogic 0 bench_inverter
xinv_d0 d0_b d0 vlogic 0 bench_inverter

* Differential kicks at the thermal level
* A symmetric deck keeps the tank and the divide-by-2 latches balanced, so
* both get a kick just after enable rises at 1 ns: 1 uA for 120 ps moves
* about 0.12 fC between lp and ln (about 60 uV), and 100 nA for 120 ps
* unbalances the divider outputs.
ikick_tank lp ln pulse(0 1u 1.2n 10p 10p 120p 1)
ikick_divider outn outp pulse(0 100n 1.2n 10p 10p 120p 1)
.ends bench_kainic
