* vco_nic
.subckt vco_nic lp ln sp sn fb gb vdd vss

* diodes from the tank
XM3 lp lp dp dp sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ deep n-well, body on source, sized with M1 for the residual
XM4 ln ln dn dn sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ same as XM3

* cross-coupled core
XM1 dp gp sp sp sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ deep n-well, body on source, W trades gate drop against follower load
XM2 dn gn sn sn sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ same as XM1

* source capacitor Cn, 109.8304 fF
* Split Cn into two crossed halves so that sp and sn carry equal bottom-plate load.
XCN1 sp sn sky130_fd_pr__cap_mim_m3_1 W=5.09 L=5.09 $ top plate on sp
XCN2 sn sp sky130_fd_pr__cap_mim_m3_1 W=5.09 L=5.09 $ top plate on sn

* follower inputs, AC-coupled
XCCP fip dp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 400.445 fF, bottom plate on the low-impedance drain
XCCN fin dn sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ same as XCCP
XRBP gb fip vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100.5151 kohm, high-pass corner well below 100 MHz
XRBN gb fin vss sky130_fd_pr__res_high_po W=0.35 L=108 $ same as XRBP

* followers to the opposite gates
XM5 vss fip gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ n-well on source, pole above 10 GHz
XM6 vss fin gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as XM5
XM7 gn fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.25 mA from fb, small drain
XM8 gp fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as XM7

* wire loads
* Load the MIM bottom plates and the follower n-wells, which the kit models leave out.
cw_cnp sp vss 1.1357f
cw_cnn sn vss 1.1357f
cw_ccp dp vss 4.6704f
cw_ccn dn vss 4.6704f
cw_wellp gn vss 3.756f
cw_welln gp vss 3.756f
* p-well to deep n-well, about 0.1 fF/um2 over each device area
cw_pwm3 dp vss 4.32f
cw_pwm4 dn vss 4.32f
cw_pwm1 sp vss 4.32f
cw_pwm2 sn vss 4.32f
* routing, about 0.2 fF/um over 10 um per arm
cw_lp lp vss 2f
cw_ln ln vss 2f
.ends vco_nic
