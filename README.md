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

RESULTS_TABLE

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

RUN_TIME
