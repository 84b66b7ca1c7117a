# Sequencer bench and reset test

The logic bench (benches/logic.py) runs two Icarus testbenches on rtl/wake_seq.sv and prints the two figures of the logic rows. Both benches use the kit's own model of the clock gate sg13g2_lgcp_1, which the script cuts from the kit's Verilog into the run folder as mk/seq.mk does, because Icarus rejects the rest of that library.

| figure | row | from |
|---|---|---|
| failures | logic_bench, at most 0 | benches/logic_tb.sv, wake_seq driving model/scila_lna_model.sv with model/scila_lna_tt.params |
| unknown_outputs | logic_reset, at most 0 | benches/reset_tb.sv, wake_seq alone |

The script exits non-zero on a compile error, a non-zero exit of vvp (which $fatal gives), a FATAL or ERROR line, a missing summary line, a failure count that differs from the FAIL lines listed, or a reset summary that leaves out an output port of the RTL or reads it at another width. The script sets no time limit of its own, because signoff bounds the bench by its minutes. The parsing is in measure/logic.py, with tests in tests/test_logic.py.

## Self-checking bench

The bench wakes the macro ten times in a row from a fixed list of cases. Each case has its own fuse code (0, 31, 21, 10, 5, 17, 26, 9, 14, 1) and gain_low level, raises en at its own phase after a clk edge (2.5 to 47.5 ns into the 50 ns period), and either runs to ready and beyond or drops en in the middle of a clock period at a chosen edge. In five cases gain_low toggles a quarter period after edge 4, 6, 9, 12 or 17 of the wake-up, inside the settle count. Every case that reaches ready then toggles gain_low three times at 10, 22.5 and 35 ns after a clk edge, and finally drives a 25 ns pulse on it between two edges. Between cases en stays low for 2 to 7 clocks with clk running while fuse and gain_low change on every clock. The figures it holds are typed in the bench from the datasheet and the architecture, never read from the RTL.

The synchroniser's latency is checked exactly as designed. In the RTL low_gain takes a change of gain_low on the second rising clk edge after it, because the bench never changes gain_low at an edge. On silicon a change inside the first flop's setup and hold window can be taken one edge later, so the bound for the macro is two to three edges (50 to 150 ns at 20 MHz), and the architecture's 250 ns reading of the gain after a change covers the longer case.

| check | pass condition |
|---|---|
| synchroniser | bias_en rises on the third clk edge after en (two synchroniser stages, then the first gated edge) and not before |
| settle count | ready rises exactly 16 clocks after bias_en, and bias_en stays high in between |
| trim | trim equals fuse at ready, and holds while fuse takes five other codes after ready |
| clear | 1 ns after en falls, with no clk edge in between, bias_en, trim, ready and the count are all 0 |
| abort and fresh wake | en falls in the synchroniser (edge 1), on the bias_en edge (edge 3), in the count (edge 10) and one clock before ready (edge 18), and the next case wakes normally |
| sleep | with en low and clk running, the gated clock has no rising edge and no gated register changes, nor does low_gain while gain_low toggles |
| mode latency | every move of low_gain with en high comes exactly 2 clk edges after the last change of gain_low or rise of en, and the number of moves equals the number of changes the bench made |
| mode at wake-up | at each edge of the wake-up low_gain is 0 before edge 2, then the case's gain_low, then its toggled level from 2 edges after the toggle |
| mode clear | 1 ns after en falls low_gain is 0, also with gain_low high, and it follows gain_low again after the next rise of en |
| ready across mode changes | ready, bias_en and trim hold at every edge after each toggle and after the pulse, and low_gain ends equal to gain_low after the pulse |
| gain follows the mode | 250 ns after each toggle the model's gain is within 1 dB of its settled value in the new mode (from the model's a1 table), and the high-gain gain exceeds the low-gain gain by at least 3 dB, half the designed step |
| gain at ready | the model's gain_db at ready is within 1 dB of its value 40 clocks later (about 3 us after en), that final value is above 0 dB, so a model that never amplifies can't pass, and it equals 20 log10 of the a1 of the present mode and code within 0.001 dB |

The model settles with a time constant of 98.5 ns in the present tt parameters, so the gain at ready is within 0.003 dB of its final value in every case (15.684 dB at code 0 and 16.203 dB at code 26 in high gain, 10.987 dB at code 10 and 11.083 dB at code 31 in low gain, in the run under Results). The gain check would catch a ready that came well before the bias had settled, but with these parameters the settle count is caught by the count check alone.

## Reset test

Nothing in reset_tb or wake_seq is initialised, so every register starts at X. clk and en start unknown as well, as while vdd ramps. en then goes low and stays low, the fuse and gain_low pins stay unknown for the first 22 clocks, and clk runs. gain_low then toggles six times, 1.5 clocks apart. Every output bit, low_gain included, is read after 1, 11 and 21 clock periods and after each toggle, and a bit counts once if it is X or Z at any read. A variant with en set to 0 at its declaration, so that it never passes through X, was also run from a copy under build/ and gave 0 unknown bits.

## Results

With the gain mode and the model's tables for both modes (model/scila_lna_tt.params from the schematic core), `signoff sim signoff/scila.toml logic --corner tt -j 1 --out build/seqmodel/logic` took 1.4 s:

| figure | value |
|---|---|
| failures | 0, of 559 checks |
| unknown_outputs | 0, of 8 output bits |

Before the gain mode the bench made 223 checks on 7 output bits, with the same result.

## Planted fault

tests/faults/settle_count.patch makes wake_seq compare its settle count with 8 instead of 16. Applied with `patch -p1` to a copy of the tree (/tmp/seqmodel/faultcopy) and run there with `signoff sim signoff/scila.toml logic --corner tt -j 1`, it gives failures = 7, one for each of the seven cases that reach ready ("ready rose 8 clocks after bias_en, expected 16"), so the logic_bench row is missed. unknown_outputs stays 0.

Four more slips were made in copies of the RTL under build/work_B and run with `python3 benches/logic.py` and model/scila_lna_model.sv, to see that the bench reaches each part of the sequencer:

| slip | failures | unknown_outputs |
|---|---|---|
| one synchroniser stage | 9 | 0 |
| clear of the gated registers taken on the gated clock only | 74 | 7 |
| trim loads fuse after ready as well | 30 | 0 |
| clock gate enable tied high | 21 | 0 |

Four slips in the gain mode were run the same way on the present bench, with Icarus directly and the committed parameters:

| slip | failures | unknown_outputs |
|---|---|---|
| one stage in the gain mode synchroniser | 39 | 0 |
| gain mode synchroniser on the gated clock | 12 | 0 |
| gain mode synchroniser without the clear on en | 27 | 1 |
| model with its two modes swapped | 30 | not run |

## Problems met

- Icarus 13 has no unpacked structs ("sorry: Unpacked structs not supported") and no unpacked array parameters. The case list is therefore four plain arrays of variables, indexed by case.
