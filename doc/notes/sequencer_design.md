# wake_seq design notes

## Logic

wake_seq wakes the macro from en, holds the trim code and passes the gain mode to the core.
en is an active-low asynchronous clear of every register, and it is released into the clk domain through a two-stage synchroniser.
The kit's integrated clock gate sg13g2_lgcp_1, enabled by the synchronised en, clocks the bias, count, trim and ready registers.
gain_low has a two-stage synchroniser of its own on the free-running clk, cleared by en like the enable synchroniser, whose second stage drives low_gain.
While en is low only the two synchronisers and the clock gate's input see clk, and all four synchroniser flops are held cleared.

| register | width | cleared to | function |
|---|---|---|---|
| en_meta, en_sync | 1 + 1 | 0 | enable synchroniser on clk |
| gain_meta, low_gain | 1 + 1 | 0 | gain mode synchroniser on clk |
| bias_en | 1 | 0 | set on the first gated clock |
| count | 5 | 0 | settle count of 16 gated clocks after bias_en |
| trim | 5 | 0 | loads fuse[4:0] on every clock of the count, then holds |
| ready | 1 | 0 | set at the end of the count |

| port | direction | description |
|---|---|---|
| clk | in | 20 MHz, may run while en is low |
| en | in | enable, active-low clear, asynchronous to clk |
| fuse[4:0] | in | trim code, static while enabled |
| gain_low | in | low-gain mode, asynchronous to clk, may change at any time |
| bias_en | out | enables bias_cgm |
| trim[4:0] | out | DAC code to lna_core |
| ready | out | gain and trim settled, stays high across mode changes |
| low_gain | out | gain mode to lna_core, 0 while en is low |

After en rises, bias_en rises on the third rising clk edge and ready on the nineteenth, which is 0.91 us after en at 20 MHz.
The trim register follows fuse from the fourth edge to the nineteenth.

low_gain takes a change of gain_low on the second rising clk edge after it, 50 to 100 ns later at 20 MHz.
A change that falls inside the first flop's setup and hold window may resolve either way and is then taken one edge later, so on silicon the latency is two to three edges (at most 150 ns).
With gain_low high when en rises, low_gain rises on the second edge after en, one edge before bias_en, so the core enters low gain before its bias starts.
A change of mode touches neither the count nor ready, so ready stays high across it.
gain_low is false-pathed in the SDC, because only its synchroniser samples it.

## Build

`make seq` builds into build/seq from the RTL and the kit:

- flow/run.py takes wake_seq through the stock OpenROAD flow (note "wake_seq through the stock OpenROAD flow"), and Yosys reads the routed netlist 6_final.v back against the typical Liberty of sg13g2_stdcell;
- rtl/cells_spice.py writes the subcircuit wake_seq_cells (ports clk, en, gain_low, fuse0 to fuse4, bias_en, low_gain, trim0 to trim4, ready, vdd, vss, as SEQ_PORTS in mk/seq.mk) from that netlist, in the pin order of the kit's cell SPICE, so the supply bench sees the clock tree, hold cells and port buffers that the flow adds;
- Icarus compiles the RTL with the kit's own model of sg13g2_lgcp_1 into wake_seq.vvp for d_cosim.

The netlist includes nothing. The deck includes the kit's cell SPICE, or signoff supplies it.
The routed design holds 62 cells besides fill, 16 of them sg13g2_dfrbpq_1. The wire capacitance of the routed nets is not carried into the subcircuit. With en low only clk, the two synchronisers and the clock gate toggle, and clk's own wire is charged by the driver outside the macro.

## Co-simulation

The subcircuit wake_seq_cosim (pins clk, en, gain_low, fuse0 to fuse4, bias_en, low_gain, t0 to t4, ready, vdd, vss) holds the RTL in d_cosim (Icarus) behind one input vector (clk, en, fuse4 to fuse0, gain_low) and one output vector (bias_en, trim4 to trim0, ready, low_gain).
d_cosim takes the module's ports in the order of declaration, with each bus from its top bit down, so the vectors follow the RTL.
Bridges and the RTL each have explicit delays (10 ps in, 10 ps through, 50 ps edges out), and sg13g2_buf_1 cells drive the analog pins.
The .model line names the module as $ROOT/build/seq/wake_seq.vvp, and signoff links that file into each run folder.

## Checks

- Icarus, RTL with every register unknown and en low: every output is 0 before the first clock, bias_en rises on edge 3 and ready on edge 19 after en, trim equals fuse, later fuse changes are ignored, and en low clears everything.
- Yosys synthesis passes `check -assert`.
- A cosim deck at tt (clk and en through 50 ohm with 1 ns edges, fuse code 10110): bias_en rises 2.5 clocks and ready 18.5 clocks after en crosses mid-supply, and t4 to t0 read 10110.
- A cosim deck at tt with the present ports (clk through 100 ohm, en, gain_low and the fuses through 1 kohm and 10 kohm, fuse code 10110, not kept): en rises at 200 ns, bias_en crosses mid-supply at 310.4 ns (third edge) and ready at 1110.4 ns. gain_low rises at 1.5 us and falls at 2.0 us, and low_gain follows at 1560.4 and 2060.4 ns, on the second edge after each change. t4 to t0 read 10110, and ready stays high across both changes.

## Problems met

- Icarus stops on the kit's whole Verilog library ("ifnone with an edge-sensitive path is not supported").
  The build cuts the module sg13g2_lgcp_1 and its latch primitive out of the kit's files into build/seq instead.
- In the first cosim run, bias_en rose one clock and ready 8.5 clocks after en, because the adc_bridge's unknown state between in_low and in_high reached Icarus as an extra clock edge.
  Both thresholds now sit at vdd/2, and the count runs at the clock rate.

## Supply current

The supply bench runs scila_lna with the routed sequencer as kit standard-cell transistors.
en is held low for 0.7 us with clk running at 20 MHz, then the sequencer wakes the macro.
The powered-down current is the average over ten clock periods from 0.2 us, and the enabled current the average over five periods from 1.9 us, after ready.
The sequencer is fed from a source of its own at the same level, so its share is printed as ipd_logic_ua.
At ff and 85 C the sequencer draws more than its 1.5 uA share of the powered-down budget, and the macro as a whole stays under the 5 uA row.

The gain mode synchroniser adds two flops on the free-running clk, which are clocked while en is low although they hold their clear. `signoff sim signoff/scila.toml supply --corner ff --at temp=85 --schematic -j 1` with the routed netlist of the present RTL reads 3.24 uA powered down, 2.69 uA of it in the sequencer, against 2.30 uA and 1.74 uA in the last sign-off run before the change. The rest of the macro is unchanged at 0.55 uA. The 0.95 uA comes with the two flops and one more hold delay cell and was not split between them. The row (at most 5 uA) keeps 1.76 uA of margin. The core was the schematic in this run, because the drawn lna_core did not yet match its schematic with M2c.

The first runs at -40 C stopped with "timestep too small" on the clk net a few clock edges after en rose.
A 100 fF pin and wire estimate on clk fixed it.

The 100 fF estimate was not enough: in a whole sign-off run the supply bench at tt and -40 C stopped again with "timestep too small" on clk, at a falling clock edge 1.34 us into the run (`signoff run signoff/scila.toml`). Slower edges (2 ns) and `maxord=2` stalled at the same node. The clock now reaches the sequencer through a kit buffer (sg13g2_buf_2) on a supply of its own, as it would from the MCU's clock tree, and that run completes (ipd_ua 0.86, idd_ma 4.90 at tt and -40 C, a plain ngspice run of the same deck).

At ss and -40 C, a corner that no supply row asks for, the supply bench still stopped: the operating point of the whole circuit at full supply did not converge (gmin and source stepping and the transient fallback all failed), and once that was passed by ramping the supplies, the step control stalled at a clock edge 1.31 us into the run (`signoff sim signoff/scila.toml supply --corner ss`). Every supply now ramps up in 50 ns with en low, as the datasheet asks, the clock starts at 110 ns, and the deck sets `trtol=1`, a tighter truncation-error control than the default of 7. The run at ss and -40 C then completes (ipd_ua 0.91, idd_ma 3.85). A looser `reltol=1e-3` also completed, but was not taken.
