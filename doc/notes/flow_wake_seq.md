# wake_seq through the stock OpenROAD flow

flow/run.py takes rtl/wake_seq.sv through the stock OpenROAD-flow-scripts in $FLOW_HOME on the ihp-sg13g2 platform, from synthesis to the final report, and prints the three figures of the flow rows. The flow runs in a fresh folder (orfs/ under $SIGNOFF_DIR, or build/flow from `make flow`) on one core, so nothing is written into $FLOW_HOME or the repository. The flow's `make lvs` is not run, because it fails as installed.

| figure | row | read from |
|---|---|---|
| setup_slack_ns | flow_setup, at least 0 | finish__timing__setup__ws in logs/.../6_report.json |
| hold_slack_ns | flow_hold, at least 0 | finish__timing__hold__ws in the same file |
| route_violations | flow_route, at most 0 | detailedroute__route__drc_errors in logs/.../5_2_route.json, checked against the count of violations in reports/.../5_route_drc.rpt |

Both slacks come from the final report after routing, timed with OpenRCX parasitics at the slow and fast corners loaded together, so each metric is the worst over both corners. The script also requires both corners to appear in 6_finish.rpt. A missing file, a missing or non-numeric metric, a disagreement between the DRC metric and its report, a non-zero exit of make or a run past 15 minutes fails the bench. The parsing is in measure/flow.py, with tests in tests/test_flow.py.

## Settings

flow/config.mk holds the settings, and flow/wake_seq.sdc the constraints.

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | sg13g2_stdcell slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, so the flow repairs both |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero at the fast corner |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| DIE_AREA, CORE_AREA | 140 um square, core 100 um square 20 um inside | the platform's power ring needs a core of 100 um or more |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| CTS_ARGS | tree on gated_clk alone, sg13g2_buf_1, no insertion-delay buffers, leaves of 8 sinks | clk runs while en is low, so buffers on it draw current powered down (see below) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

The SDC sets a 20 MHz clock on clk, a timing derate of 0.95 early and 1.05 late on every delay, 0.25 ns of setup uncertainty and 0.05 ns of hold uncertainty, and input and output delays of 20% of the period on fuse and on the outputs, low_gain included. en is asynchronous and drives only the asynchronous clears, so no path from it is timed. Its release is taken up by the two-stage synchroniser, and the gated registers see no clock edge until en_sync is high. gain_low is asynchronous as well and reaches only the first flop of its own synchroniser, so it is false-pathed too. The clock gate sg13g2_lgcp_1 is instantiated in the RTL and kept, although the platform lists it as a cell not to use, because that list only stops the tools from choosing it.

The derate was confirmed on the routed design of an earlier run, before the clock tree settings below. A short OpenSTA script (run with `openroad -exit -no_init` in its results folder, not kept) loaded 6_final.odb, 6_final.sdc and 6_final.spef with both Liberty corners. The worst hold slack is 0.126 ns with the derate and 0.135 ns with it set to 1.

## Results

With the gain mode synchroniser, `signoff sim signoff/scila.toml flow --corner tt -j 1` gave:

| figure | value | worst path |
|---|---|---|
| setup_slack_ns | 38.68 | ready to its output port |
| hold_slack_ns | 0.1324 | count[4] to itself |
| route_violations | 0 | |

It took 71 s of wall time and 50 s of user CPU on the shared machine, and `make flow` gave the same three figures. The routed block holds 62 cells, of which 16 are sg13g2_dfrbpq_1, three are hold delay cells and one is the clock gate. Before the gain mode synchroniser, the flow bench of the whole `signoff run signoff/scila.toml` read 38.69 ns, 0.1345 ns and 0 on 56 cells (1147 um2, 12% of the core) with 14 flops and two hold delay cells. The setup slack is large because the only timed paths are one clock cycle of simple logic at 50 ns.

## Problems met

- The first run had 0.25 ns of clock uncertainty for hold as well as setup. Hold repair then put 19 delay cells (sg13g2_dlygate4sd3_1) into the count, trim and synchroniser paths, for a worst hold slack of 0.100 ns. Every extra cell adds leakage to the powered-down budget, and the clock tree is already propagated, so the hold uncertainty is now 0.05 ns. The run above has two delay cells, both on the synchroniser.
- With the stock clock tree, CTS built a tree on clk as well as on the gated clock, with sg13g2_buf_4 cells and two delay buffers to match the clock gate's insertion delay. clk keeps running while en is low, so those buffers switch in power-down. The supply bench, run on a copy with the routed netlist in place of the Yosys netlist it used then, read 9.0 uA powered down at ff and 85 C (8.1 uA of it in the sequencer), against the 5 uA row. CTS_ARGS now builds a tree on gated_clk alone, with sg13g2_buf_1 and no insertion-delay buffers. clk then drives the synchroniser flops and the clock gate directly (two flops then, four with the gain mode synchroniser). `signoff sim signoff/scila.toml supply --corner ff --at temp=85` with the routed netlist reads 2.65 uA powered down, 1.74 uA of it in the sequencer. `make seq` now builds the supply bench's sequencer from the routed netlist, so the bench sees whatever the flow adds.
