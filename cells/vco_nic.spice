* vco_nic
.subckt vco_nic lp ln sp sn fb gb vdd vss

* Diodes from the tank
* M1 to M4 sit in deep n-well with bodies on their sources, which saves about
* 0.1 V of gate-source drop against bodies on vss.
XM3 lp lp dp dp sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 1/gm nulls the residual with M1
XM4 ln ln dn dn sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Cross-coupled core
XM1 dp gp sp sp sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ gate drop against follower load
XM2 dn gn sn sn sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Cn, 0.11 pF as two crossed halves
* Crossing the halves gives sp and sn equal bottom-plate load.
XCN1 sp sn sky130_fd_pr__cap_mim_m3_1 W=5.24 L=5.24
XCN2 sn sp sky130_fd_pr__cap_mim_m3_1 W=5.24 L=5.24

* Follower inputs, AC-coupled
XCCP fip dp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.4 pF, bottom plate on the drain
XCCN fin dn sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XRBP gb fip vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100 kohm, corner near 4 MHz
XRBN gb fin vss sky130_fd_pr__res_high_po W=0.35 L=108

* Followers to the opposite gates
XM5 vss fip gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ n-well on source
XM6 vss fin gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM7 gn fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.25 mA from fb
XM8 gp fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Residual trim
* About 1 kohm between the drains cancels the negative Re(Y) that the
* follower lag leaves. It carries no DC current.
XRS dp dn vss sky130_fd_pr__res_high_po W=2.85 L=9

* Wire loads
* MIM bottom plates, follower n-wells, deep n-well junctions at about
* 0.1 fF/um2, and 10 um of routing on each tank pin.
cw_cnp sp vss 1.14f
cw_cnn sn vss 1.14f
cw_ccp dp vss 4.67f
cw_ccn dn vss 4.67f
cw_wellp gn vss 3.76f
cw_welln gp vss 3.76f
cw_pwm3 dp vss 4.32f
cw_pwm4 dn vss 4.32f
cw_pwm1 sp vss 4.32f
cw_pwm2 sn vss 4.32f
cw_lp lp vss 2f
cw_ln ln vss 2f
.ends vco_nic
