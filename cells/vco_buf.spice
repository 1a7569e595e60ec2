* vco_buf
.subckt vco_buf lp ln bp bn nbias vdd vss

* Input pair
* DC-coupled to the tank, so no MIM bottom plate or bias resistor loads lp and ln.
* The gates reach vdd plus the tank swing, about 2.35 V at 1.9 V supply.
* 8 um per side switches 0.8 mA fully at 0.2 V peak per side and adds about 7 fF differential.
XM1 bn lp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 bp ln tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Tail 0.8 mA
* Scaled copy of nbias, 4 um per 100 uA.
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Loads about 1 kohm
* Gives 0.6 to 0.8 V peak-to-peak per side on bp and bn to swing the divider clock gates.
XR1 vdd bp vss sky130_fd_pr__res_high_po W=1.41 L=3.1
XR2 vdd bn vss sky130_fd_pr__res_high_po W=1.41 L=3.1

* Wire loads
* Estimate the stubs to the tank nodes and the run to div2_cml.
cw_lp lp vss 2f
cw_ln ln vss 2f
cw_bp bp vss 5f
cw_bn bn vss 5f
cw_tail tail vss 1f
.ends vco_buf
