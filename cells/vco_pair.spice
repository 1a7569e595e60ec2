* vco_pair
.subckt vco_pair lp ln nbias vss

* cross-coupled pair
XM1 lp ln tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; -10 mS differential, start-up in 22 ns
XM2 ln lp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; 0.12 pF differential with XM1

* tail mirrored from nbias
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=140 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7 ; 35 x the 4 um reference, 3.5 mA

* wire loads
cw_drain_p lp vss 5f ; cross-coupling strap on lp
cw_drain_n ln vss 5f ; cross-coupling strap on ln
cw_tail tail vss 5f ; common source strap
.ends vco_pair
