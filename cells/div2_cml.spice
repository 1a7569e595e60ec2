* div2_cml
.subckt div2_cml bp bn outp outn nbias vdd vss

* Clock coupling
* AC-couple the clock so its devices sit at nbias with their sources on vss and no tail below them.
* The swing sets the latch current, about 0.48 mA per latch at tt. Bottom plates face the buffer.
XC1 clockp bp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XC2 clockn bn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
cw_plate_p bp vss 1f
cw_plate_n bn vss 1f

* Clock gate bias
* Bias through about 29 kohm against 100 fF, a corner near 50 MHz.
XR1 nbias clockp vss sky130_fd_pr__res_high_po W=0.35 L=30
XR2 nbias clockn vss sky130_fd_pr__res_high_po W=0.35 L=30

* Master latch
* Tracks while bp is high. Its input is the slave output crossed, which closes the divide-by-2 loop.
* Hold pair as wide as the data pair and 1.4 kohm loads keep gm R well above 1 at ff_hot.
XM1 masterp outn mtrack vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2 mastern outp mtrack vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM3 masterp mastern mhold vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4 mastern masterp mhold vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5 mtrack clockp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XM6 mhold clockn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XR3 vdd masterp vss sky130_fd_pr__res_high_po W=1.41 L=5
XR4 vdd mastern vss sky130_fd_pr__res_high_po W=1.41 L=5

* Slave latch
XM7 outp masterp strack vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM8 outn mastern strack vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM9 outp outn shold vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM10 outn outp shold vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM11 strack clockn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XM12 shold clockp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
XR5 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=5
XR6 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=5

* Wire loads
* Estimate the latch-to-latch runs and the output run to div8_tspc.
cw_masterp masterp vss 2f
cw_mastern mastern vss 2f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_clockp clockp vss 1f
cw_clockn clockn vss 1f
.ends div2_cml
