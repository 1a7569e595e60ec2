* vco_nic
.subckt vco_nic lp ln sp sn fb hold gb vdd vss

* Diodes from the tank
* M1 to M4 sit in deep n-well with bodies on their sources, which saves about
* 0.1 V of gate-source drop against bodies on vss.
XM3 lp lp dp dp sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 1/gm advances the arm's phase against its lag, narrow for low off capacitance
XM4 ln ln dn dn sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Diode bleeds
* Each bleed carries about 1.7 mA of its tail past the diode, so the diode
* runs near 0.9 mA with less gate-source drop, which M1 needs as drain
* headroom at ss_cold. Its current reaches the tank through the diode, so
* it is a noise source like the tail.
XM9 dp fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=38.4 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9 $ 1.6 times a follower source
XM10 dn fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=38.4 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9

* Cross-coupled core
XM1 dp gp sp sp sky130_fd_pr__nfet_01v8 L=0.2 W=64 nf=8 ad=9.28 as=11.6 pd=65.9 ps=82.4 $ L=0.2 cuts gds at ff_hot from 1.85 to 0.71 mS
XM2 dn gn sn sn sky130_fd_pr__nfet_01v8 L=0.2 W=64 nf=8 ad=9.28 as=11.6 pd=65.9 ps=82.4

* Cn, 0.121 pF as two crossed halves
* Crossing the halves gives sp and sn equal bottom-plate load. The drawn
* unit adds about 10 fF between sp and sn, and in the core each source also
* carries about 100 fF of the mirror's tail wiring, which acts as another
* 50 fF of Cn. The source pole's lag grows with that sum, and the phase
* advance of the diode with its 1/gm, so Cn sets their balance: the cancellation
* peaks at 1.9 GHz at ss_cold and falls at ff_hot by about the same share.
XCN1 sp sn sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCN2 sn sp sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5

* Follower inputs, AC-coupled
XCCP fip dp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.4 pF, bottom plate on the drain
XCCN fin dn sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XRBP gb fip vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100 kohm, corner near 4 MHz
XRBN gb fin vss sky130_fd_pr__res_high_po W=0.35 L=108

* Follower input hold
* The drains fall by about 0.6 V when the unit is switched on, and the
* coupling capacitors would carry that step onto the follower gates for
* 100 ns. hold ties the gates to gb while the unit is off and for about
* 25 ns after it is switched on, so the capacitors take the on charge at once.
* A shorter bias RC would break the 100 MHz end of the nic_ac flatness.
XHP fip hold gb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 kohm held
XHN fin hold gb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Followers to the opposite gates
* The drawn gate nodes carry about 27 fF each beside M1's gate, mostly the
* follower n-well and the trunk. The followers run at 0.9 mA, with M5 to M8
* scaled together so that the gate level stays put, which puts their pole a
* little above where 0.6 mA had it against the estimated 7.5 fF.
XM5 vss fip gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ n-well on source
XM6 vss fin gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XM7 gn fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 0.9 mA from fb
XM8 gp fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* Residual trim
* About 1.2 kohm between the drains cancels the negative Re(Y) that the
* follower and source lags leave at 1.95 GHz. It carries no DC current, but
* it is a thermal noise source across the tank whenever the unit is on.
XRS dp dn vss sky130_fd_pr__res_high_po W=1.41 L=4

* Wire loads
* Values from the project's extraction of the drawn unit (capacitance only),
* summed over vss and vdd for each node. The p-wells of M1 to M4 sit on
* their sources over the deep n-well, and the follower n-wells on the gates
* of M1 and M2, so well area makes up much of the load on sp, dp, gp and
* gn. The tail wiring that the mirror adds on sp and sn belongs to the
* mirror.
cw_sp sp vss 16.1f
cw_sn sn vss 16.1f
cw_dp dp vss 22.1f
cw_dn dn vss 22.1f
cw_gp gp vss 27.4f
cw_gn gn vss 27.4f
cw_fip fip vss 3.8f
cw_fin fin vss 3.8f
cw_lp lp vss 0.8f
cw_ln ln vss 0.8f

* Coupling between nodes
* Strips of M1 and M2 (drain to source) and of the diodes (tank pin to
* drain), the gate bars and trunks, and the follower bias line. The plates
* include Magic's metal 4 over metal 3 inside each MIM, which the kit's MIM
* model already counts, so that this schematic stays close to the extraction.
cw_m1_strips dp sp 12.9f
cw_m2_strips dn sn 12.9f
cw_m3_strips lp dp 10.6f
cw_m4_strips ln dn 10.6f
cw_cn_plates sp sn 10.3f
cw_ccp_plates dp fip 18.7f
cw_ccn_plates dn fin 18.7f
cw_m5_gate fip gn 4.5f
cw_m6_gate fin gp 4.5f
cw_m1_gate_source gp sp 3.7f
cw_m2_gate_source gn sn 3.7f
cw_m1_gate_drain gp dp 2.9f
cw_m2_gate_drain gn dn 2.8f
cw_gn_dp gn dp 1.2f
cw_gp_dn gp dn 1.1f
cw_drains dp dn 0.8f
cw_gates gp gn 0.6f
cw_lp_gp lp gp 0.3f
cw_ln_gn ln gn 0.3f
cw_fb fb vss 11.5f
cw_fb_dp fb dp 1.0f
cw_fb_dn fb dn 1.0f
cw_fb_gp fb gp 1.1f
cw_fb_gn fb gn 1.1f
.ends vco_nic
