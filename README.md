# Scila

Scila is a 5.5 GHz low-noise amplifier hard macro for the 5 GHz ISM receiver of a wireless microcontroller, in IHP SG13G2 on sg13_lv devices. A cascode common-source stage with inductive source degeneration sets gain, noise and input match. An auxiliary NMOS in weak inversion shares the main device's drain and source, and its gate is AC-coupled to the main gate, so its positive gm3 cancels the main device's negative gm3. A 5-bit current DAC sets the auxiliary bias through a diode-connected replica, and production trim picks the code. A source follower drives the mixer, and a small sequencer wakes the macro within 1 us so the radio can be duty-cycled.

```
                             vdd --+----------+-------------+
                                   Ld         Ct  (tank)    |
 port -+- Lg - Cb -+- g --+- Cex -+| d -------+-- Rsf -- sf_buffer -- Co -- rf_out
 pad + | (off-core)|      |       |M2 -- vcas_a/b (bypassed)          (mixer, 200 ohm || 150 fF)
 ESD  -+      Rg --+     Cc       || x (shared drain)
        vb <- MB   |      |      M1 ---- MA (drain on x, gate ga, source on s)
                   |      +- ga --+-------+
                   |         Ra   | s
                   |         |    Ls
 trim DAC (5 bit) --> MR - va     vss         bias_cgm (en) -> vb, DAC reference, buffer sink
 wake_seq (clk, en, fuse[4:0]) -> bias_en, trim[4:0], ready
```

## Results

Every figure below is from the schematic (no layout is drawn yet, so nothing is extracted, and the model is not built). All come from one `signoff run signoff/scila.toml` on the committed netlist, which ended SIGNOFF OPEN once signoff/pending held its misses. The supply rows were run again after the supply bench began to ramp its supplies (`signoff sim signoff/scila.toml supply --corner tt`, and `--corner ff --at temp=85`), and their figures are from those runs. Corners are tt (1.2 V), ss (1.08 V, wcs passives) and ff (1.32 V, bcs passives), each at -40 and 85 C, plus tt at 27 C where a row asks for it.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| gain, port to mixer load | >= 12 dB | 14.55 dB (-40 C), 14.36 dB (85 C) | 12.52 dB | ss, 85 C | met |
| NF | <= 4.5 dB | 3.67 dB (27 C) | 5.03 dB | ss, 85 C | missed |
| IIP3 at the trimmed code | >= -8 dBm | -4.58 dBm at code 9 (27 C) | -7.18 dBm | ss, -40 C | met |
| IIP3 at mid-code (printed) | | -4.55 dBm (27 C) | | | |
| IIP3 under mismatch, 8 samples | >= -8 dBm | | -4.67 dBm | tt, sample 2 | met |
| S11 | <= -8 dB | -18.7 dB (-40 C), -15.9 dB (85 C) | -12.7 dB | ff, 85 C | met |
| stability factor K, 0.1 to 20 GHz | > 1 | 82 (85 C) | 64 | ff, 85 C | met |
| gain 1 us after en, distance from final | <= 1 dB | 0.0001 dB (-40 C) | 0.0045 dB | ss, -40 C | met |
| supply current, enabled | <= 10 mA at tt | 5.26, 7.40, 9.21 mA (-40, 27, 85 C) | 9.21 mA | tt, 85 C | met |
| supply current, powered down | <= 5 uA at ff, 85 C | 1.11 uA (27 C) | 3.18 uA | ff, 85 C | met |
| start-up current ratio | 0.9 to 1.1 | 0.996 (-40 C) | 0.973 | ss, -40 C | met |
| whole circuit gain after ready, tt | >= 12 dB | 14.97 dB (27 C) | | | met |
| whole circuit gain after ready | >= 12 dB | 14.51 dB (-40 C) | 12.29 dB | ss, 85 C | met |
| MA current at ready, distance from final (own row) | <= 1 trim step | 0.009 steps (-40 C) | 0.14 steps | ss, -40 C | met |
| model gain against the core | <= 0.5 dB | | | | not built |
| logic bench, reset test, flow slack and routing | | | | | not built |
| IIP3, stretch | >= -3 dBm at tt | -4.58 dBm | | | missed (gates nothing) |
| NF, stretch | <= 3.5 dB at tt | 3.67 dB | | | missed (gates nothing) |

Every miss and every part not built stands in signoff/pending with its reason. The NF miss at ss and 85 C comes from Lg's loss and the buffer, and the noise rises with temperature at every corner. The tank and the input are tuned a little above 5.5 GHz at tt, so that the wcs capacitors at ss land near 5.4 GHz (doc/notes/rf_slow_corner.md). The enabled current is 12.3 mA at ff and 85 C, which no row bounds.

The gm3 cancellation does not yet set the IIP3. `make iip3-sweep` (doc/results/iip3_sweep.md) shows the two-tone IIP3 at tt and 27 C within 0.3 dB over all 32 codes, so the trimmed code (9) and the best (15) differ by 6 LSB but only 0.02 dB. The front end's distortion comes mostly from the swing at M1's drain, which the DC search does not see (doc/notes/rf_linearity.md), and the buffer's share sets most of the rest (doc/results/buffer_ip3.md).

## Using it

Two commands cover the normal work. Both build what they need from source first.

| command | what it does |
|---|---|
| `make tables` | runs every bench at tt and prints its figures |
| `make check` | what CI runs: the tests, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool the project needs, installed on the machine (`signoff help`). It judges the benches against the locked limits in signoff/scila.limits.toml and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every figure not yet met and every part not yet built.

`make iip3-sweep` and `make buffer-ip3` are records too long for CI. They write doc/results/.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | the wake-up sequencer and its synthesis scripts |
| benches/ | ngspice decks and the command benches that drive them |
| measure/ | IIP3 from the FFT, gm3 by finite differences, NF from .noise, small-tone gain |
| signoff/ | the configuration, the locked limits copy, the pending list |
| doc/ | design review, design notes, results |
| tests/ | pytest, with tests/cases/ for own inputs |

## Tools

ngspice 45 with the kit's OSDI models, Icarus Verilog 13 for d_cosim, Yosys with read_slang for synthesis to the kit's standard cells, Python 3 with NumPy and pytest, and signoff. `.ci/run` installs the Python packages from requirements.txt and make and patch from Debian.

## Run time

The whole `signoff run signoff/scila.toml` took 7.3 minutes of wall time and 44 CPU-minutes on 8 cores (`time signoff run signoff/scila.toml`). The CPU time of one run of each bench was measured at tt with `/usr/bin/time signoff sim signoff/scila.toml BENCH --corner tt` (`--samples 0` for iip3), divided by the runs it made, on the netlist just before the last retune of the tank and the buffer reference.

| bench | CPU per run | runs in a whole sign-off | plan |
|---|---|---|---|
| ac | 1.5 s | 6 | seconds |
| noise | 1.8 s | 7 | seconds |
| sparam | 1.7 s | 6 | seconds |
| startup | 16 s | 6 | < 1 min |
| supply | 2.5 min | 4 | < 1 min |
| iip3 | 1.1 min | 15 | <= 2 min |
| top | 3.0 min | 7 | <= 1.5 min |

The top bench takes twice the plan's time and the supply bench 2.5 times, because both carry the sequencer (d_cosim, or the synthesised netlist as kit transistors) through microseconds of the 20 MHz clock. The whole run stays well under the plan's 110 CPU-minutes because the model, logic and flow benches are not built yet. CI's own wall time is printed at the end of `.ci/run`.
