* vco_pair
.subckt vco_pair lp ln ptail vss

* Cross-coupled pair
XM1 lp ln tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ -9.3 mS at 3.7 mA on the extraction at tt
XM2 ln lp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ narrowed for the drawn strips' coupling

* Tail on the loop's gate line
XM3 tail ptail vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ 5 mA at ss_cold near 1.05 V of gate, 3 mA at 0.96 V

* Wire loads
cw_drain_p lp vss 5f
cw_drain_n ln vss 5f
cw_tail tail vss 5f
cw_gate ptail vss 5f
.ends vco_pair
