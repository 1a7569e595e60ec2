* vco_pair
.subckt vco_pair lp ln nbias vss

* Cross-coupled pair
XM1 lp ln tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ -10 mS, start-up in 22 ns
XM2 ln lp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 0.12 pF with XM1

* Tail from nbias
* 3.2 mA keeps the swing at vtune 0.2 V near the NIC units' linear range.
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ 32 x the reference, 3.2 mA

* Wire loads
cw_drain_p lp vss 5f
cw_drain_n ln vss 5f
cw_tail tail vss 5f
.ends vco_pair
