* vco_tank
.subckt vco_tank lp ln vtune vdd vss

* coupling capacitors, 4 x 1750 um2 = 14 pF per side
* Bottom plates face the varactor gates so that their parasitic lands
* behind Cc and not on the tank nodes.
XCCP0 lp gp sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83 ; 3.5 pF, a quarter of Cc
XCCP1 lp gp sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83
XCCP2 lp gp sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83
XCCP3 lp gp sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83
XCCN0 ln gn sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83 ; 3.5 pF, a quarter of Cc
XCCN1 ln gn sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83
XCCN2 ln gn sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83
XCCN3 ln gn sky130_fd_pr__cap_mim_m3_1 W=41.83 L=41.83

* varactors, 216 units of W=50 nf=10 per side
* The kit model gives each instance a fixed well resistance, so one
* large device shows a depletion-mode Q near 2. Units of 50 um keep Q
* above 250 and stand for a well tap every 50 um of gate width.
* Minimum L gives the lowest Cmax/Cmin (2.7), closest to the budget.
* One unit less per side raises f by about 3.1 MHz at vtune 0.2 V.
XVP0 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; 25 fF at vtune 0.2 V, 67 fF at 1.6 V
XVP1 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP2 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP3 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP4 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP5 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP6 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP7 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP8 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP9 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP10 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP11 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP12 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP13 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP14 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP15 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP16 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP17 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP18 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP19 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP20 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP21 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP22 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP23 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP24 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP25 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP26 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP27 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP28 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP29 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP30 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP31 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP32 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP33 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP34 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP35 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP36 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP37 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP38 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP39 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP40 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP41 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP42 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP43 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP44 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP45 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP46 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP47 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP48 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP49 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP50 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP51 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP52 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP53 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP54 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP55 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP56 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP57 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP58 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP59 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP60 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP61 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP62 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP63 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP64 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP65 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP66 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP67 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP68 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP69 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP70 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP71 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP72 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP73 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP74 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP75 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP76 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP77 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP78 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP79 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP80 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP81 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP82 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP83 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP84 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP85 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP86 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP87 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP88 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP89 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP90 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP91 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP92 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP93 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP94 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP95 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP96 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP97 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP98 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP99 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP100 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP101 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP102 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP103 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP104 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP105 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP106 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP107 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP108 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP109 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP110 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP111 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP112 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP113 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP114 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP115 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP116 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP117 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP118 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP119 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP120 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP121 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP122 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP123 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP124 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP125 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP126 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP127 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP128 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP129 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP130 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP131 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP132 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP133 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP134 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP135 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP136 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP137 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP138 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP139 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP140 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP141 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP142 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP143 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP144 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP145 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP146 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP147 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP148 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP149 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP150 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP151 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP152 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP153 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP154 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP155 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP156 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP157 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP158 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP159 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP160 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP161 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP162 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP163 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP164 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP165 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP166 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP167 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP168 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP169 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP170 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP171 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP172 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP173 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP174 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP175 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP176 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP177 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP178 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP179 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP180 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP181 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP182 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP183 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP184 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP185 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP186 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP187 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP188 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP189 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP190 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP191 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP192 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP193 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP194 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP195 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP196 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP197 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP198 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP199 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP200 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP201 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP202 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP203 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP204 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP205 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP206 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP207 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP208 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP209 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP210 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP211 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP212 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP213 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP214 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVP215 vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN0 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; 25 fF at vtune 0.2 V, 67 fF at 1.6 V
XVN1 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN2 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN3 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN4 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN5 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN6 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN7 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN8 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN9 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN10 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN11 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN12 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN13 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN14 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN15 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN16 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN17 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN18 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN19 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN20 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN21 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN22 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN23 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN24 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN25 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN26 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN27 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN28 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN29 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN30 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN31 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN32 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN33 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN34 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN35 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN36 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN37 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN38 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN39 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN40 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN41 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN42 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN43 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN44 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN45 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN46 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN47 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN48 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN49 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN50 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN51 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN52 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN53 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN54 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN55 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN56 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN57 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN58 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN59 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN60 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN61 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN62 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN63 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN64 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN65 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN66 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN67 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN68 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN69 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN70 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN71 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN72 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN73 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN74 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN75 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN76 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN77 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN78 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN79 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN80 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN81 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN82 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN83 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN84 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN85 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN86 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN87 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN88 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN89 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN90 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN91 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN92 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN93 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN94 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN95 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN96 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN97 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN98 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN99 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN100 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN101 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN102 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN103 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN104 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN105 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN106 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN107 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN108 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN109 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN110 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN111 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN112 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN113 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN114 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN115 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN116 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN117 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN118 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN119 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN120 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN121 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN122 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN123 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN124 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN125 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN126 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN127 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN128 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN129 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN130 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN131 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN132 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN133 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN134 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN135 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN136 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN137 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN138 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN139 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN140 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN141 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN142 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN143 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN144 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN145 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN146 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN147 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN148 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN149 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN150 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN151 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN152 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN153 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN154 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN155 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN156 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN157 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN158 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN159 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN160 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN161 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN162 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN163 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN164 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN165 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN166 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN167 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN168 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN169 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN170 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN171 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN172 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN173 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN174 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN175 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN176 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN177 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN178 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN179 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN180 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN181 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN182 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN183 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN184 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN185 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN186 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN187 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN188 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN189 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN190 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN191 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN192 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN193 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN194 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN195 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN196 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN197 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN198 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN199 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN200 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN201 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN202 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN203 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN204 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN205 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN206 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN207 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN208 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN209 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN210 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN211 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN212 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN213 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN214 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XVN215 vtune gn vtune vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* gate bias to vss
XRP gp vss vss sky130_fd_pr__res_high_po W=0.35 L=21 ; 22 kohm, tau 0.43 to 0.63 us
XRN gn vss vss sky130_fd_pr__res_high_po W=0.35 L=21 ; 22 kohm, tau 0.43 to 0.63 us

* wire loads
cw_bottom_p gp vss 0.12p ; 7000 um2 x 0.0124 fF plus fringe and gate strap
cw_bottom_n gn vss 0.12p ; 7000 um2 x 0.0124 fF plus fringe and gate strap
cw_top_p lp vss 15f ; metal 4 from the lp pin to the plates
cw_top_n ln vss 15f ; metal 4 from the ln pin to the plates
.ends vco_tank
