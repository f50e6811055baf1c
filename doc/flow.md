# Sequencer flow (ldo_seq)

The test sequencer ldo_seq (rtl/ldo_seq.sv) is built as a block of sky130_fd_sc_hd cells on VOUT by the kit's stock OpenROAD-flow-scripts (ORFS) under `$FLOW_HOME`. flow/run.sh takes it from the SystemVerilog source to a routed layout, times the routed block with OpenSTA at a slow and a fast library corner, counts its routing and antenna violations, and prints the figures that the flow rows of signoff/alyservoldo.toml judge.

![ldo_seq](ldo_seq.png)

The picture shows the routed block from diffusion and poly up to met5. It is made by flow/plot.py from the flow's GDS (`make doc/ldo_seq.png`).

## Use

```
flow/run.sh FOLDER    # the flow's logs, objects, reports and results under FOLDER
make seq-flow         # the same into build/flow (make seq runs it too)
```

The folder must lie outside `$FLOW_HOME`. The script first removes the flow folders and logs of an earlier run in it, so every run starts from synthesis. It needs make, Yosys, OpenROAD, KLayout and python3 on the path, ORFS under `$FLOW_HOME` and sky130A under `$PDK_ROOT`. It exits non-zero and prints no figure when one of them is missing, when a flow step fails, or when a report can't be read. The signoff bench flow runs it in its own run folder.

## Steps

| Step | Tool | Output |
|---|---|---|
| synthesis to the final report, `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=FOLDER` | Yosys (read_slang), OpenROAD, KLayout | 6_final.odb, 6_final.spef, 6_final.gds, flow.log |
| timing, one session for each corner (flow/timing.tcl) | OpenSTA in OpenROAD | timing_slow.log, timing_fast.log |
| antenna check on the final layout (flow/antenna.tcl) | OpenROAD check_antennas | antenna.log |
| figures (measure/flow.py) | python3 | `name = number` lines |

Each timing session reads 6_final.odb, the Liberty of its own corner alone, flow/constraint.sdc and then the flow's SPEF, with the clocks propagated. The SPEF is read after the SDC, because a load set after the parasitics is timed wrongly. The setup figure is OpenSTA's worst slack of the max checks (setup and recovery), and the hold figure that of the min checks (hold and removal). A slack that OpenSTA reports as unbounded, meaning that nothing was timed, fails the run.

The violations figure adds the detailed router's DRC count after its last iteration (detailedroute__route__drc_errors in the flow's metrics of the route step) to the nets that check_antennas reports on 6_final.odb.

## Settings

| Setting | Value |
|---|---|
| DESIGN_NAME, PLATFORM | ldo_seq, sky130hd |
| SYNTH_HDL_FRONTEND | slang |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| CORE_UTILIZATION | 35% |
| PLACE_DENSITY | 0.60 |
| HOLD_SLACK_MARGIN | 0.05 ns |
| NUM_CORES | 2 |

Both Liberty files come from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. Synthesis maps to the platform's typical Liberty (tt, 25 C, 1.80 V), as the stock flow does, while placement, clock-tree synthesis and timing repair see both corners.

## Constraints

clk is 2 MHz (500 ns). Every port is driven or loaded as in the top level, where sky130_fd_sc_hd buffers on VOUT sit between the sequencer and the analog blocks.

| Port | Driver or load | Delay, latest and earliest |
|---|---|---|
| clk | buf_2 | |
| rst_n, tm_start, rail_high | buf_2 | 100 ns and 0 ns |
| tm_count[7:0] | buf_1 | 100 ns and 0 ns |
| sel[1:0], tm_fail | 5 fF | 100 ns and 0 ns |

The timing derate is 0.95 early and 1.05 late, on cell and net delays. rst_n is the asynchronous reset, and OpenSTA times its recovery and removal checks by default. tm_start and rail_high reach two-flop synchronisers, and the SDC times them like the other inputs, which is the stricter choice.

## Results

The figures come from `signoff sim signoff/alyservoldo.toml flow --corner tt --samples 0 --out build/runs/flow` on commit 258e067, read on the routed layout with OpenRCX parasitics. Three earlier runs of the flow on the same RTL and settings gave the same figures.

| Row | Figure | Limit | Result |
|---|---|---|---|
| flow_setup_slow | setup_slack_slow_ns | at least 0 | 395.935 ns |
| flow_hold_slow | hold_slack_slow_ns | at least 0 | 0.246 ns |
| flow_setup_fast | setup_slack_fast_ns | at least 0 | 398.722 ns |
| flow_hold_fast | hold_slack_fast_ns | at least 0 | 0.076 ns |
| flow_violations | violations | at most 0 | 0 |

The worst setup path at both corners runs from tm_count[0] to step_length[7], where the 100 ns input budget takes most of the arrival. The worst hold figure at both corners is the removal check of rst_n at step_length[7]. The timing repair placed delay cells (dlygate4sd3_1) on rst_n, because its earliest arrival of 0 ns comes before the clock tree's latency, 0.26 ns at the fast and 0.66 ns at the slow corner. The flow's own final report, with both corners in one session, read a worst hold slack of 0.074 ns.

The die is 71.9 by 71.9 um with 35 registers, 191 logic, buffer and clock cells and 67 tap cells, at 46% utilization after repair. The detailed router ended with no DRC violation after four iterations, and check_antennas found no violating net. The run took 68 s of wall time and 80 s of user plus 9 s of system time, measured with /usr/bin/time around the signoff command.

## Not covered

The flow's SPEF is extracted once with the platform's nominal OpenRCX rules and serves both corners, so the slow corner is not timed with maximum and the fast corner with minimum wire resistance and capacitance. The GDS is not checked by KLayout's or Magic's DRC, and not by LVS, since the flow's `make lvs` fails as installed. signoff's own timing and layout checks do not run on the block, because the logic has no configuration of kind block.
