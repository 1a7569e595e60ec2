# vco_cal through OpenROAD

The search logic (rtl/vco_cal.sv) goes from RTL to GDS through the stock OpenROAD flow scripts on sky130hd. config.mk sets up the flow with the slang front end, a core at 20 % utilisation and timing repair at a slow and a fast corner. vco_cal.sdc holds the constraints. The flow runs on two threads.

## Running the flow

To run the whole flow by hand, run this from the project root, with the results under build/flow:

    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow

The flow's `make lvs` fails as installed, so it is not used.

To run the sign-off bench, run:

    SIGNOFF_DIR=/tmp/flow_run python3 benches/flow.py

The bench runs the six stages synth, floorplan, place, cts, route and finish in a fresh folder under SIGNOFF_DIR, and prints each stage's time. It then counts the violations of the routed design and runs OpenSTA on the final netlist and parasitics, once for each corner with that corner's Liberty alone. It fails when a stage, the net check or OpenSTA fails, when a result is missing after the last stage, or when a report cannot be read.

## Constraints

| Item | Setting |
|---|---|
| fdiv | 3.9 ns, since 127 edges in the 500 ns window is 254 MHz |
| clk_ref | 62.5 ns (16 MHz) |
| Clock groups | fdiv and clk_ref asynchronous |
| Clock uncertainty | 0.1 ns |
| Outputs | 12.5 ns of the clk_ref period outside the block, 20 fF each |
| Inputs | driven by sky130_fd_sc_hd__inv_2 |
| rst_n | false path (asynchronous reset) |
| Derate | cells and nets 5 % slower on late paths, 5 % faster on early paths |

The code register leaves reset on rst_n itself. Its input is 0 on the first clk_ref edge after release, so a recovery miss there does no harm, and every other register leaves reset through a synchroniser.

Synthesis does not use the sky130_fd_sc_hd mux2 and mux2i cells. Through a mux select, the counter's enable missed the fdiv period by 0.2 ns at the slow corner.

## Corners

| Corner | Liberty | Reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | The slowest library at the low supply. At 1.60 V, ss at -40 C is slower than ss at 100 C. |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | The fastest library in the kit |

## Figures

| Figure | Meaning | Source |
|---|---|---|
| violations | Routing DRC violations after detailed routing, antenna violations and unrouted nets | The route DRC report and the route log, checked against each other, and routed_nets.tcl on the final database |
| slack_slow_ns | Worst setup or hold slack over every path group, clk_ref, fdiv and the reset recovery and removal checks, at the slow corner | corner_sta.tcl |
| slack_fast_ns | The same at the fast corner | corner_sta.tcl |

The parasitics are the flow's own extraction of the routed design (6_final.spef). The bench keeps every log in SIGNOFF_DIR: flow_STAGE.log for each stage, routed_nets.log, sta_slow.log and sta_fast.log.
