# Sequencer bench and reset test

The logic bench (benches/logic.py) runs two Icarus testbenches on rtl/wake_seq.sv and prints the two figures of the logic rows. Both benches use the kit's own model of the clock gate sg13g2_lgcp_1, which the script cuts from the kit's Verilog into the run folder as mk/seq.mk does, because Icarus rejects the rest of that library.

| figure | row | from |
|---|---|---|
| failures | logic_bench, at most 0 | benches/logic_tb.sv, wake_seq driving model/scila_lna_model.sv with model/scila_lna_tt.params |
| unknown_outputs | logic_reset, at most 0 | benches/reset_tb.sv, wake_seq alone |

The script exits non-zero on a compile error, a non-zero exit of vvp (which $fatal gives), a FATAL or ERROR line, a missing summary line, a failure count that differs from the FAIL lines listed, or a reset summary that leaves out an output port of the RTL or reads it at another width. The script sets no time limit of its own, because signoff bounds the bench by its minutes. The parsing is in measure/logic.py, with tests in tests/test_logic.py.

## Self-checking bench

The bench wakes the macro ten times in a row from a fixed list of cases. Each case has its own fuse code (0, 31, 21, 10, 5, 17, 26, 9, 14, 1), raises en at its own phase after a clk edge (2.5 to 47.5 ns into the 50 ns period), and either runs to ready and beyond or drops en in the middle of a clock period at a chosen edge. Between cases en stays low for 2 to 7 clocks with clk running while fuse changes on every clock. The figures it holds are typed in the bench from the datasheet, never read from the RTL.

| check | pass condition |
|---|---|
| synchroniser | bias_en rises on the third clk edge after en (two synchroniser stages, then the first gated edge) and not before |
| settle count | ready rises exactly 16 clocks after bias_en, and bias_en stays high in between |
| trim | trim equals fuse at ready, and holds while fuse takes five other codes after ready |
| clear | 1 ns after en falls, with no clk edge in between, bias_en, trim, ready and the count are all 0 |
| abort and fresh wake | en falls in the synchroniser (edge 1), on the bias_en edge (edge 3), in the count (edge 10) and one clock before ready (edge 18), and the next case wakes normally |
| sleep | with en low and clk running, the gated clock has no rising edge and no gated register changes |
| gain at ready | the model's gain_db at ready is within 1 dB of its value 40 clocks later (about 3 us after en), and that final value is above 0 dB, so a model that never amplifies can't pass |

The model settles with a time constant of 84.9 ns in the present tt parameters, so the gain at ready is within 0.001 dB of its final value in every case (15.067 dB at code 0 to 15.901 dB at code 31 in the logic bench of the whole `signoff run signoff/scila.toml`). The gain check would catch a ready that came well before the bias had settled, but with these parameters the settle count is caught by the count check alone.

## Reset test

Nothing in reset_tb or wake_seq is initialised, so every register starts at X. clk and en start unknown as well, as while vdd ramps. en then goes low and stays low, the fuse pins stay unknown for the first 22 clocks, and clk runs. Every output bit is read after 1, 11 and 21 clock periods, and a bit counts once if it is X or Z at any read. A variant with en set to 0 at its declaration, so that it never passes through X, was also run from a copy under build/ and gave 0 unknown bits.

## Results

`signoff sim signoff/scila.toml logic --corner tt --out build/work_B/logic2` took 1.4 s:

| figure | value |
|---|---|
| failures | 0, of 223 checks |
| unknown_outputs | 0, of 7 output bits |

## Planted fault

tests/faults/settle_count.patch makes wake_seq compare its settle count with 8 instead of 16. Applied with `patch -p1` to a copy of the tree under build/work_B/faultcopy and run there with `signoff sim signoff/scila.toml logic --corner tt --out build/work_B/fault2`, it gives failures = 7, one for each of the seven cases that reach ready ("ready rose 8 clocks after bias_en, expected 16"), so the logic_bench row is missed. unknown_outputs stays 0.

Four more slips were made in copies of the RTL under build/work_B and run with `python3 benches/logic.py` and model/scila_lna_model.sv, to see that the bench reaches each part of the sequencer:

| slip | failures | unknown_outputs |
|---|---|---|
| one synchroniser stage | 9 | 0 |
| clear of the gated registers taken on the gated clock only | 74 | 7 |
| trim loads fuse after ready as well | 30 | 0 |
| clock gate enable tied high | 21 | 0 |

## Problems met

- Icarus 13 has no unpacked structs ("sorry: Unpacked structs not supported") and no unpacked array parameters. The case list is therefore four plain arrays of variables, indexed by case.
