* vco_alc
.subckt vco_alc lp ln nbias en ptail vdd vss

* Enable buffer
XNEN en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPEN en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK kick en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK kick en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the integrator's far plate at vdd

* Level divider, 20 uA
* The level is the drop from replica_gate to detector_bias, 0.100 of vdd,
* so the swing follows the supply and not the resistor corner. It is kept
* low, since a NIC unit's cancellation compresses with the swing and its
* step at ss_cold needs the margin.
XR1 vdd replica_gate vss sky130_fd_pr__res_high_po W=0.69 L=72.2 $ replica gate at 0.62 vdd keeps the amplifier inputs low
XR2 replica_gate detector_bias vss sky130_fd_pr__res_high_po W=0.69 L=18.9 $ the level
XR3 detector_bias vss vss sky130_fd_pr__res_high_po W=0.69 L=97.6
XCRG replica_gate vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 0.5 pF, 10 ns with the divider
XCDB detector_bias vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* Peak detector
* The gates are AC-coupled, so the inductor's IR drop from the NIC tails
* does not move the level.
XCDP lp gate_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, 93 % of the swing reaches the gate
XCDN ln gate_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRDP detector_bias gate_p vss sky130_fd_pr__res_high_po W=0.35 L=50 $ 50 kohm, 16 MHz corner
XRDN detector_bias gate_n vss sky130_fd_pr__res_high_po W=0.35 L=50
XMDP vdd gate_p peak vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 4 um fingers, near weak inversion
XMDN vdd gate_n peak vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCPK peak vss sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 $ 0.3 pF, 17 mV ripple, 67 mV/ns fall
XMPS peak nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 20 uA at the nbias density
XMPR peak en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts low

* Replica detector
* A copy of the detector at 30 uA against its 20 uA, 1.5 times the current
* density. Its extra n kT/q ln 1.5 of gate-source drop offsets the drop that
* the detector keeps on a sine, so the swing is flat in temperature. A
* replica of three times the density left the swing 9 % lower at 85 C.
XMRP vdd replica_gate replica vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 4 um fingers, as the detector
XCRP replica vss sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2
XMRS replica nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 30 uA
XMRR replica en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts low with the detector

* pfet bias, 20 uA
XMBN pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode bias, 10 uA each
* Each diode sits on 0.4 to 0.5 V of res_high_po, which becomes the
* drain-source voltage of the device under its cascode.
XCNS cascode_n pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCND cascode_n cascode_n cascode_n_foot vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density
XRCN cascode_n_foot vss vss sky130_fd_pr__res_high_po W=0.69 L=84
XRCP vdd cascode_p_head vss sky130_fd_pr__res_high_po W=0.69 L=105
XCPD cascode_p cascode_p cascode_p_head vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode density
XCPS cascode_p nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Error amplifier, folded cascode
* The pfet pair takes inputs near 0.25 V at ss_cold. The output is ptail
* itself, and the integrator below is its only compensation.
XMT common pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA
XMA fold_replica replica common vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ no degeneration, for loop speed
XMB fold_peak peak common vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XFA fold_replica nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 40 uA
XFB fold_peak nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKA load_gate cascode_n fold_replica vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKB ptail cascode_n fold_peak vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA load_replica load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA load_gate cascode_p load_replica vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB load_peak load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCB ptail cascode_p load_peak vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLR load_gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads off while disabled

* Integrator and start kick
* While en is low, ptail and kick sit at vss. At enable kick steps to vdd
* and lifts ptail to about 0.6 vdd through XCI, so the tail starts high.
* XCI then integrates to a rail with no switch in its path.
XCI ptail kick sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 $ 0.4 pF
XCF ptail vss sky130_fd_pr__cap_mim_m3_1 W=8.7 L=8.7 $ 0.15 pF sets the kick ratio with the tail's gate
XMTO ptail en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, to release fast

* Wire loads
* MIM bottom plates on the detector gates, the taps to the tank bus and the
* run of ptail to the pair's tail.
cw_gate_p gate_p vss 2.8f
cw_gate_n gate_n vss 2.8f
cw_lp lp vss 4f
cw_ln ln vss 4f
cw_peak peak vss 2f
cw_replica replica vss 2f
cw_ptail ptail vss 10f
.ends vco_alc
