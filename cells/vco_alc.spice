* vco_alc
.subckt vco_alc lp ln nbias en ptail vdd vss

* Enable inverter
XNEN en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPEN en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Level divider
XR1 vdd ref vss sky130_fd_pr__res_high_po W=0.69 L=72.2
XR2 ref set vss sky130_fd_pr__res_high_po W=0.69 L=24
XR3 set vss vss sky130_fd_pr__res_high_po W=0.69 L=93.7
XCREF ref vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCSET set vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* Peak detector
XCDP lp gdp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCDN ln gdn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRDP set gdp vss sky130_fd_pr__res_high_po W=0.35 L=50
XRDN set gdn vss sky130_fd_pr__res_high_po W=0.35 L=50
XMDP vdd gdp det vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDN vdd gdn det vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCDET det vss sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2
XMDS det nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMDR det en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Replica detector
XMRP vdd ref rep vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCREP rep vss sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2
XMRR rep en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS rep nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* pfet bias
XMPB pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode bias
XVNS vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVN vcn vcn vns vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRVN vns vss vss sky130_fd_pr__res_high_po W=0.69 L=84
XRVP vdd vps vss sky130_fd_pr__res_high_po W=0.69 L=105
XVP vcp vcp vps vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVPS vcp nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Error amplifier
XMSA sa pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB sb pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS sa sb vss sky130_fd_pr__res_high_po W=0.69 L=20
XMA fa rep sa vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB fb det sb vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFA fa nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XFB fb nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKA oa vcn fa vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKB ptail vcn fb vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA la oa vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA oa vcp la vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB lb oa vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCB ptail vcp lb vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPCR oa en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Integrator and start kick
XNK kick en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK kick en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCINT ptail kick sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6
XCFIX ptail vss sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2
XMPT ptail en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vco_alc
