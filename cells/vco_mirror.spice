* vco_mirror
.subckt vco_mirror iref en d3 d2 d1 d0 s0p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 nbias gb vdd vss

* reference, always on
* Split the 200 uA of iref into two nbias reference devices of 100 uA each.
XMR1 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias reference, 100 uA
XMR2 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second half of iref

* nbias filter
XRNB iref nbias vss sky130_fd_pr__res_high_po W=0.35 L=53.6 $ 50 kohm
XCNB nbias vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF, 50 ns, no code dependence

* pfet bias line
XMPS pb iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 uA sink
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb diode, 25 uA

* gb replica of M1 and its tail
* Feed 40 uA into g, 20 uA through the M1 replica and 20 uA through the follower replica.
XMGS g pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6.4 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96 $ 40 uA source
XMG1 g g x x sky130_fd_pr__nfet_01v8 L=0.15 W=0.53 nf=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ M1 at its current density, body on source as in the unit
XRGX x vss vss sky130_fd_pr__res_high_po W=0.35 L=35 $ tail stand-in, x near 0.53 V at tt
XMGF gbr gbr g g sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ follower at its current density
XMGK gbr iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 20 uA sink

* gb filter
XRGB gbr gb vss sky130_fd_pr__res_high_po W=0.35 L=10.5 $ 10 kohm
XCGB gb vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF

* bit 0, 1 unit
* enable logic
XNA0 nb0 d0 na0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XNB0 na0 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XPA0 nb0 d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XPB0 nb0 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XNI0 on0 nb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inverter
XPI0 on0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
* tail gate bias, switched
XTS0 ts0 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 18 uA
XTW0 tb0 nb0 ts0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch
XTD0 tb0 tb0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ diode, 1:60 to each tail
XTP0 tb0 nb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down when off
* tails, switched at the gate only
XT0P s0p tb0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 1.2 mA per unit
XT0N s0n tb0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ same as XT0P
* follower bias, switched
XFS0 fs0 iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA
XFW0 f0 on0 fs0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch
XFD0 f0 f0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ diode, 1:10 to each follower source
XFP0 f0 on0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up when off

* bit 1, 2 units
* enable logic
XNA1 nb1 d1 na1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XNB1 na1 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XPA1 nb1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XPB1 nb1 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XNI1 on1 nb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inverter
XPI1 on1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
* tail gate bias, switched
XTS1 ts1 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ 36 uA
XTW1 tb1 nb1 ts1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch
XTD1 tb1 tb1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.6 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ diode, 1:60 to each tail
XTP1 tb1 nb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down when off
* tails, switched at the gate only
XT1P s1p tb1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ 1.2 mA per unit
XT1N s1n tb1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ same as XT1P
* follower bias, switched
XFS1 fs1 iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 100 uA
XFW1 f1 on1 fs1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch
XFD1 f1 f1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ diode, 1:10 to each follower source
XFP1 f1 on1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up when off

* bit 2, 4 units
* enable logic
XNA2 nb2 d2 na2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XNB2 na2 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XPA2 nb2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XPB2 nb2 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XNI2 on2 nb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inverter
XPI2 on2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
* tail gate bias, switched
XTS2 ts2 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=14.4 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ 72 uA
XTW2 tb2 nb2 ts2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch
XTD2 tb2 tb2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.2 nf=4 ad=0.464 as=0.696 pd=4.36 ps=6.54 $ diode, 1:60 to each tail
XTP2 tb2 nb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down when off
* tails, switched at the gate only
XT2P s2p tb2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=192 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86 $ 1.2 mA per unit
XT2N s2n tb2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=192 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86 $ same as XT2P
* follower bias, switched
XFS2 fs2 iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 200 uA
XFW2 f2 on2 fs2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch
XFD2 f2 f2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.2 nf=4 ad=0.464 as=0.696 pd=4.36 ps=6.54 $ diode, 1:10 to each follower source
XFP2 f2 on2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up when off

* bit 3, 8 units
* enable logic
XNA3 nb3 d3 na3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XNB3 na3 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ nand stack
XPA3 nb3 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XPB3 nb3 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XNI3 on3 nb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inverter
XPI3 on3 nb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
* tail gate bias, switched
XTS3 ts3 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=28.8 nf=8 ad=4.176 as=5.22 pd=31.12 ps=38.9 $ 144 uA
XTW3 tb3 nb3 ts3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series switch
XTD3 tb3 tb3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=6.4 nf=8 ad=0.928 as=1.16 pd=8.72 ps=10.9 $ diode, 1:60 to each tail
XTP3 tb3 nb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down when off
* tails, switched at the gate only
XT3P s3p tb3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=384 nf=64 ad=55.68 as=57.42 pd=402.56 ps=415.14 $ 1.2 mA per unit
XT3N s3n tb3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=384 nf=64 ad=55.68 as=57.42 pd=402.56 ps=415.14 $ same as XT3P
* follower bias, switched
XFS3 fs3 iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 400 uA
XFW3 f3 on3 fs3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series switch
XFD3 f3 f3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.4 nf=8 ad=0.928 as=1.16 pd=8.72 ps=10.9 $ diode, 1:10 to each follower source
XFP3 f3 on3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up when off

* wire loads
* The filter MIM bottom plates sit on vss and need no load.
* Load each tail gate line with about 0.2 fF/um of routing over the unit row.
cw_tb0 tb0 vss 4f
cw_f0 f0 vss 4f
cw_tb1 tb1 vss 8f
cw_f1 f1 vss 8f
cw_tb2 tb2 vss 16f
cw_f2 f2 vss 16f
cw_tb3 tb3 vss 32f
cw_f3 f3 vss 32f
cw_gb gb vss 20f
.ends vco_mirror
