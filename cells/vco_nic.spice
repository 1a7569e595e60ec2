* vco_nic
.subckt vco_nic lp ln sp sn fb hold gb vdd vss

* Diodes from the tank
* M1 to M4 sit in deep n-well with bodies on their sources, which saves about
* 0.1 V of gate-source drop against bodies on vss.
XM3 lp lp dp dp sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 1/gm leads the arm's lag, narrow for low off capacitance
XM4 ln ln dn dn sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Diode bleeds
* Each bleed carries about 1.3 mA of its tail past the diode, so the diode
* runs near 1.25 mA with 0.1 V less gate-source drop and less gm. Its current
* reaches the tank through the diode, so it is a noise source like the tail.
XM9 dp fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28.8 nf=6 ad=4.176 as=5.568 pd=30.54 ps=40.72 $ 1.8 times a follower source
XM10 dn fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28.8 nf=6 ad=4.176 as=5.568 pd=30.54 ps=40.72

* Cross-coupled core
XM1 dp gp sp sp sky130_fd_pr__nfet_01v8 L=0.2 W=64 nf=8 ad=9.28 as=11.6 pd=65.9 ps=82.4 $ L=0.2 cuts gds at ff_hot from 1.85 to 0.71 mS
XM2 dn gn sn sn sky130_fd_pr__nfet_01v8 L=0.2 W=64 nf=8 ad=9.28 as=11.6 pd=65.9 ps=82.4

* Cn, 0.185 pF as two crossed halves
* Crossing the halves gives sp and sn equal bottom-plate load.
XCN1 sp sn sky130_fd_pr__cap_mim_m3_1 W=6.78 L=6.78
XCN2 sn sp sky130_fd_pr__cap_mim_m3_1 W=6.78 L=6.78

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
XM5 vss fip gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ n-well on source
XM6 vss fin gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM7 gn fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 0.6 mA from fb
XM8 gp fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Residual trim
* About 1.2 kohm between the drains cancels the negative Re(Y) that the
* follower and source lags leave at 1.95 GHz. It carries no DC current, but
* it is a thermal noise source across the tank whenever the unit is on.
XRS dp dn vss sky130_fd_pr__res_high_po W=1.41 L=4

* Wire loads
* MIM bottom plates, follower n-wells, deep n-well junctions at about
* 0.135 fF per um of device width, and 10 um of routing on each tank pin.
cw_cnp sp vss 1.61f
cw_cnn sn vss 1.61f
cw_ccp dp vss 4.67f
cw_ccn dn vss 4.67f
cw_wellp gn vss 7.52f
cw_welln gp vss 7.52f
cw_pwm3 dp vss 4.32f
cw_pwm4 dn vss 4.32f
cw_pwm1 sp vss 8.64f
cw_pwm2 sn vss 8.64f
cw_lp lp vss 2f
cw_ln ln vss 2f
.ends vco_nic
