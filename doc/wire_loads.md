# Estimated wire loads

The cells are simulated as schematics until they are drawn and extracted. Each schematic therefore carries its estimated wire loads as capacitors to vss, named `cw_...`, next to its devices. A cell loses these loads once it has a layout and its extracted netlist is simulated instead.

## How the estimates are made
The estimates come from the area capacitances of the kit's Magic technology file and from a rough floorplan of each cell.

| Source of load | Estimate |
|---|---|
| MIM bottom plate (metal 3) to substrate | 0.0124 fF/um2 of plate, plus about 0.04 fF/um of fringe |
| Routing in metal 1 to metal 4 | about 0.2 fF/um |
| n-well to substrate | about 0.09 fF/um2 |
| p-well to deep n-well | about 0.1 fF/um2 of device area |

The tank's gate nodes are the exception to loads to vss: their fringe couples to vtune and vdd, both quiet nodes, and is written there as the extraction finds it (scripts/make_tank.py).

The kit's cap_mim_m3_1 model has no bottom-plate parasitic, so every MIM that the cells use has its bottom plate loaded here. Bottom plates face the low-impedance or the less sensitive node wherever there is a choice.

Every MOSFET also carries junction areas from one rule. With finger width Wf = W/nf, a device has ceil(nf/2) drain strips and floor(nf/2) + 1 source strips, each 0.29 um long, so ad = ceil(nf/2)·Wf·0.29 um2 and pd = ceil(nf/2)·2·(Wf + 0.29) um, and likewise for the source.

## Loads per cell

| Cell | Load | Node | Value | What it stands for |
|---|---|---|---|---|
| vco_tank | cw_vtune_p, cw_vtune_n | gp, gn to vtune | 308 fF each | Fringe of the varactor's finger strips, 0.029 fF/um of gate width plus 0.137 fF/um2 of gate, fitted to the extracted tanks |
| vco_tank | cw_vdd_p, cw_vdd_n | gp, gn to vdd | 302 fF each | Fringe of the gate poly over the n-well, 0.042 fF/um plus 0.089 fF/um2 of gate, fitted likewise |
| vco_tank | cw_bottom_p, cw_bottom_n | gp, gn | 138 fF each | Bottom plates of the 8,000 um2 Cc with the gate spines, 0.0172 fF/um2 from the extraction |
| vco_tank | cw_top_p, cw_top_n | lp, ln | 15 fF each | Metal 4 from the pins to the plates |
| vco_pair | cw_drain_p, cw_drain_n | lp, ln | 5 fF each | Cross-coupling straps |
| vco_pair | cw_tail | tail | 5 fF | Common-source strap |
| vco_pair | cw_gate | ptail | 5 fF | Tail gate strap |
| vco_alc | cw_lp, cw_ln | lp, ln | 4 fF each | Runs to the detector's coupling capacitors |
| vco_alc | cw_gate_p, cw_gate_n | detector gates | 2.8 fF each | Bottom plates of the 0.2 pF coupling capacitors |
| vco_alc | cw_peak, cw_replica | hold nodes | 2 fF each | Detector and replica hold nodes |
| vco_alc | cw_ptail | ptail | 10 fF | Run to the pair's tail gate |
| vco_nic | cw_sp, cw_sn | sp, sn | 16.1 fF each | p-wells of M1 and M2 over the deep n-well, Cn's bottom plates and the source trunks, from the unit's extraction |
| vco_nic | cw_dp, cw_dn | dp, dn | 22.1 fF each | p-wells of M3 and M4, the drain trunks and the coupling capacitors' bottom plates, from the extraction |
| vco_nic | cw_gp, cw_gn | gp, gn | 27.4 fF each | Follower n-wells and the gate trunks, from the extraction |
| vco_nic | cw_fip, cw_fin | fip, fin | 3.8 fF each | Follower input lines, from the extraction |
| vco_nic | cw_lp, cw_ln | lp, ln | 0.8 fF each | Tank pins, from the extraction |
| vco_nic | cw_fb | fb | 11.5 fF | Follower bias line across the unit, from the extraction |
| vco_nic | cw_m1_strips to cw_fb_gn | between nodes | 0.3 to 18.7 fF | Couplings between the unit's nodes, from the extraction (cells/vco_nic.spice lists each) |
| vco_mirror | cw_tb0 to cw_tb3 | tb[b] | 4·2^b fF | Tail gate line over the units of bit b |
| vco_mirror | cw_f0 to cw_f3 | f[b] | 4·2^b fF | Follower bias line over the units of bit b |
| vco_mirror | cw_h0 to cw_h3 | h[b] | 4·2^b fF | Hold line over the units of bit b |
| vco_mirror | cw_gb, cw_nbias | gb, nbias | 20 fF each | Bias lines to the units, pair, buffer and divider |
| vco_buf | cw_lp, cw_ln | lp, ln | 2 fF each | Stubs to the tank nodes |
| vco_buf | cw_bp, cw_bn | bp, bn | 5 fF each | Run to the divider |
| vco_buf | cw_tail | tail | 1 fF | Tail node |
| div2_cml | cw_plate_p, cw_plate_n | bp, bn | 1 fF each | Bottom plates of the 49 um2 clock coupling capacitors |
| div2_cml | cw_clockp, cw_clockn | clock gates | 1 fF each | Clock gate nodes |
| div2_cml | cw_masterp, cw_mastern | master outputs | 2 fF each | Latch-to-latch runs |
| div2_cml | cw_outp, cw_outn | outp, outn | 3 fF each | Output run to div8_tspc |
| div8_tspc | cw_plate_p, cw_plate_n | outp, outn | 0.5 fF each | Bottom plates of the 25 um2 input capacitors |
| div8_tspc | cw_compare, cw_clock | converter | 1 and 2 fF | Comparator output and first clock node |
| div8_tspc | cw_q1 to cw_q3 | stage outputs | 1 fF each | Runs between the stages |
| div8_tspc | cw_fdiv | fdiv | 2 fF | Output run |

The off-chip inductor's pads and traces (50 fF per end) belong to the bench, not to a cell.

vco_nic is drawn, so its loads are no longer estimates. Its schematic carries the capacitances that the project's extraction of the drawn unit gives, the couplings between its nodes included, so that a bench on the schematic sees what the extracted unit gives (within about 3 fF of step and 0.03 mS at 1.95 GHz in the nic_unit bench). Update them from build/extracted/vco_nic.spice whenever the drawing changes. The tail wiring of the drawn mirror, about 100 fF on each unit's sp and sn, is not among them, since it belongs to vco_mirror.
