# Real-number model

model/scila_lna_model.sv stands in for the analog macro in Icarus. For each trim code and gain mode it is the memoryless cubic

    rf_out = s(t) (a1 x + a3 x^3),    x = rf_in

where x is the port voltage after the 50 ohm source and the port fixture, the same node the ac bench divides by. a1, a3 and the enabled current are taken from the tables of the mode that low_gain selects. After bias_en rises, s(t) = 1 - exp(-t/tau) follows the bias's settling, gain_db is 20 log10(s a1) and idd moves from the leakage to the enabled current of the present code. With bias_en low, or with an unknown trim or low_gain bit while it is high, rf_out is 0, gain_db is -200 dB and idd is the leakage. A 1 ns tick keeps gain_db and idd moving during the first 30 tau even while rf_in is still, and then stops, so a testbench that waits for its events to run out still ends.

A change of low_gain takes effect at once. In the circuit the switched cascode gates are charged in about 30 ns, which is short beside the two clock periods of the sequencer's synchroniser. The trim search (benches/trim_search.sv) and the older testbenches leave low_gain unconnected, so they see high gain.

| port | direction | type | meaning |
|---|---|---|---|
| bias_en | in | logic | bias enable from the sequencer |
| trim | in | logic [4:0] | MA's DAC code |
| low_gain | in | logic | gain mode from the sequencer, high gain where the port is left unconnected |
| rf_in | in | real | port voltage, V |
| rf_out | out | real | voltage into the mixer load, V |
| gain_db | out | real | present small-signal gain, dB |
| idd | out | real | supply current of the analog macro, A |

## Parameters

The model reads every figure from the file named by `+scila_params=FILE` and stops with `$fatal` if the plusarg or the file is missing, if a line cannot be read, or if any parameter is missing or given twice. Every word of a line is read on its own, so a code of 3.5, a value of 1.5x, a mode other than high or low, or a line of the old format without a mode is refused. Lines starting with `#` are comments.

| line | unit | source in the model bench |
|---|---|---|
| `settle_tau VALUE` | s | supply current after bias_en rises: the time it last leaves its 5% band, over ln 20 |
| `idd_leakage VALUE` | A | supply current with bias_en low, same transient |
| `a1 MODE CODE VALUE` | V/V | abs(y_sc z_d a_buf) at 5.5 GHz, MODE high or low |
| `a3 MODE CODE VALUE` | 1/V^2 | abs(a3), signed by the projection of a3 on a1 |
| `idd MODE CODE VALUE` | A | supply current at the operating point of that code and mode |
| `net_gm3 CODE VALUE` | A/V^3 | weighted net DC gm3 of that code in high gain at 1.2 V and 27 C, where fuses are written, as the iip3 bench's search computes it |

a1 and a3 are complex in the bench, and the model keeps their magnitudes. A positive a3 is expansive against a1 and a negative one compressive. The two-tone IIP3 of the model depends on abs(a3) only. net_gm3 takes no part in the transfer. It is the quantity that the trim search on the model reads (note "Trim on the model").

model/scila_lna_tt.params is the bench's output at tt and 27 C, copied by `make model-params`. The logic bench loads it. The present copy comes from the recipe of that target run with `--schematic` (`signoff sim signoff/scila.toml model --corner tt --at temp=27 --schematic -j 1 --out build/model_params`), because the drawn core did not yet match its schematic with M2c, and `make model-params` is to be run again once it does.

## Bench

`signoff sim signoff/scila.toml model` runs benches/model.py once per corner and temperature. The script is a short driver around plain ngspice decks in benches/. Each deck receives the corner's header, the run's netlist and a `.param` line ahead of its body, and the chain decks include benches/iip3_chain.spice, the iip3 bench's own chain (port source, fixture, scila_lna, mixer load, forcing and injection sources) with the trim code as parameter `code` and the low_gain pin at `low` times vdd.

Each mode has its own block runs. model_blocks.sp, model_gm3.sp with MA's drain sweeps, and model_tones.sp at codes 0, 16 and 31 run once with `low=0` and once with `low=1`, and a1, a3, the residual and idd of each mode come from its own runs only. Three runs are shared. model_buffer.sp spans the levels of d in both modes. model_settling.sp runs in high gain, and its time constant and leakage serve both modes. model_trim.sp and its sweeps run in high gain, because fuses are written in high gain and the one fused code serves both modes. model_blocks.sp adds a 1 F capacitor from d to a 0 V source through a resistor that is switched between 1 uohm and 1e15 ohm, so that d can be held at AC ground without moving its DC level.

| deck | parameters | what it gives |
|---|---|---|
| model_blocks.sp | code, low | operating point, y_sc and z_d at every code, chain gain, drives and transfers at codes 0, 16 and 31 |
| model_buffer.sp | level_low, level_high | a_buf at five levels of d across the codes and both modes |
| model_gm3.sp | ga_low, ga_high, drain_sweeps, low | M1's and MA's DC sweeps, and MA's with d forced |
| model_trim.sp | code, low | MA's gate level at every code, drives and transfers at code 16, at 1.2 V and 27 C, in high gain |
| model_settling.sp | low | supply current as bias_en rises, in high gain |
| model_tones.sp | code, tone_emf, low | two-tone transient, v(rf_in) and v(rf_out) |

- **y_sc**: i(vshort)/v(rf_in) with the short closed and 1 V ac EMF at the port, at every code.
- **z_d**: -v(d) for 1 A drawn out of d, with the port at AC ground (the 50 ohm source altered to 1 uohm), at every code.
- **a_buf**: v(rf_out)/v(d) of sf_buffer alone with its own bias_cgm, the mixer load, and MB's and the DAC's reference loads. It is run at five DC levels of d spread evenly from the lowest code's level to the highest's and interpolated linearly at each code's level. The levels of all 32 codes lie within 90 uV of each other (30 uV at tt and -40 C), because d sits on Ld.
- **Chain gain**: v(rf_out)/v(rf_in) as in the ac bench, at codes 0, 16 and 31 in each mode. gain_error_high_db and gain_error_low_db are the largest distance from the model's gain over those codes in each mode, and gain_error_db, which the row model_gain reads, is the worse of the two. The model's gain is read from its own simulated output for a 1 mV tone.
- **a3 from DC**: M1's gm3 with MA at code 0, and MA's gm3 at every code, from DC sweeps in 5 mV steps with vb, g, va and ga forced as in the iip3 bench. With ga forced, MA's current depends on ga alone, so one sweep across the gate levels of all 32 codes replaces 32 sweeps, and MA's gm3 at each code is the five-point third difference at the grid points around its level, interpolated linearly.
- **MA's drain terms**: the same ga sweep is repeated with d forced 5 mV below, at and 5 mV above its level, reading the current into vss. Only MA depends on ga, so the mixed differences d3I/dvg^2 dvd and d3I/dvg dvd^2 belong to MA alone. d's own third derivative is left to the residual, because the cascode and the buffer share it.
- **Weighting**: each term is read at the IM3 sideband that the residual is fitted on. For a sideband whose doubled tone has gate and drain swings G and V per volt at rf_in, and whose conjugated tone has G' and V', the terms give a3 per unit of gm3 G^2 conj(G') / 6, of d3I/dvg^2 dvd (G^2 conj(V') + 2 G conj(G') V) / 6, and of d3I/dvg dvd^2 (V^2 conj(G') + 2 V conj(V') G) / 6 (measure/cubic.py, tested against a two-tone run of the expansion). Each is multiplied by the transfer of the device's drain current to rf_out at the sideband's frequency (5.35 or 5.65 GHz). That transfer turns by about 20 degrees from 5.35 to 5.65 GHz at tt and 27 C, so a weight taken at 5.5 GHz misplaces every term's phase at either sideband. The swings and transfers come from ac runs at codes 0, 16 and 31 and are interpolated linearly in code between them.
- **MA's gate term at the test level**: MA's gate swings about 37 mV per tone at -30 dBm, 1.4 thermal voltages, so its fifth and higher orders are not small. Its gate term is therefore taken from its DC curve rather than from gm3. The ga sweep reaches 120 mV beyond the lowest and highest code's level, a polynomial of degree 9 is fitted within 120 mV of each code's level, and the current for the two test tones at ga is evaluated on it (measure/cubic.py, quasi_static_cubic). At tt and 27 C this gives 0.85 of the gm3 figure at code 16 and 1.12 at code 0. M1's term stays the DC gm3 figure, and its higher orders fall into the residual.
- **Residual**: two-tone transients of the chain at codes 0, 16 and 31 give a3 from the complex DFT of v(rf_in) and v(rf_out) at f1, f2 and both IM3 sidebands (measure/cubic.py). At 2f2-f1 the output phasor is 3/4 a3 X2^2 conj(X1). The difference between the two-tone a3 and the DC estimate at each of those codes is the residual, read on the sideband that is worse at code 16. Between them its size and its phase are each interpolated linearly in code (polar_interpolation in measure/cubic.py), so the memoryless model's IIP3 follows the figure that the iip3 row reads. The worse side was 2f2-f1 at every corner and temperature.
- **Trim quantity**: M1's and MA's gm3 from a second set of the same sweeps at 1.2 V and 27 C, where fuses are written, combined as the iip3 bench does. MA's gm3 is weighted against M1's by the ratio of abs(D)^2 D T of the two devices at code 16, and the real part of that ratio multiplies MA's gm3. These decks run at every corner and temperature, even where the run's own conditions match, so every run of a corner gives the same net_gm3 and the same code.
- **Trimmed code**: the bench runs benches/trim_search.sv on its own parameter file, the five-step search of the iip3 bench on net_gm3 against the offset of TRIM_OFFSET (0.08 A/V^3), and prints the code and the trials. At that code it runs the iip3 bench's two-tone transient (iip3.py, two_tone: 1 ps gear steps, the worse sideband at rf_out, referred to -30 dBm available at the port) and simulates the model for the same tones. transistor_iip3_dbm, model_iip3_dbm and model_iip3_error_db (their absolute difference) are printed with the code, all in high gain. low_gain_model_iip3_dbm is the model's IIP3 in low gain at the same code. The transistors' low-gain figure at that code is the iip3 bench's, and the model bench does not repeat it.

The two-tone run uses trapezoidal steps of 3 ps. At tt, 27 C and code 16 it gave -0.219 dBm against -0.242 dBm with the iip3 bench's 1 ps gear steps, in 29 s instead of 68 s. Over 0.5 to 3 ps and both methods the figure spread over 0.12 dB.

## Results

The figures in this section come from `make trim` on the drawn core with MR of 24 um, before the residual was fitted at more than one code, and were not repeated since. That target runs `signoff sim signoff/scila.toml model --corner tt,ss,ff --at temp=-40,27,85 --out build/trim`. The tt and 27 C run of `make model-params` gave the same figures. The transistors' IIP3 at code 16 is the worse sideband of the bench's own two-tone run, and the model's is simulated in Icarus for the same tones.

| corner | temperature | gain error | zd_ohm | model, chain at code 16 | settle_tau | model gain 0.8 us after bias_en, below final | IIP3 at code 16, transistors, model |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | -40 C | 0.0015 dB | 205.9 | 15.458, 15.459 dB | 96.8 ns | 0.0023 dB | 0.37, 0.53 dBm |
| tt | 27 C | 0.0062 dB | 210.3 | 15.601, 15.606 dB | 84.9 ns | 0.0007 dB | -0.22, -0.05 dBm |
| tt | 85 C | 0.0065 dB | 211.0 | 15.174, 15.173 dB | 74.9 ns | 0.0002 dB | 0.36, 0.52 dBm |
| ss | -40 C | 0.0022 dB | 191.1 | 13.596, 13.598 dB | 132.6 ns | 0.021 dB | -2.62, -2.36 dBm |
| ss | 27 C | 0.0008 dB | 194.3 | 13.594, 13.594 dB | 113.3 ns | 0.0075 dB | -2.50, -2.23 dBm |
| ss | 85 C | 0.0003 dB | 195.5 | 13.078, 13.078 dB | 98.7 ns | 0.0027 dB | -1.68, -1.40 dBm |
| ff | -40 C | 0.0049 dB | 205.7 | 16.228, 16.228 dB | 66.2 ns | 0 dB | 1.18, 1.08 dBm |
| ff | 27 C | 0.0056 dB | 208.5 | 16.261, 16.258 dB | 59.1 ns | 0 dB | 0.93, 0.81 dBm |
| ff | 85 C | 0.0064 dB | 205.9 | 15.681, 15.687 dB | 54.2 ns | 0 dB | 1.00, 0.83 dBm |

The block figures at tt and 27 C are y_sc 43.0, 45.0 and 46.4 mS at codes 0, 16 and 31 (near 91 degrees), z_d 206.8, 210.3 and 211.4 ohm and a_buf 0.637 at -9.5 degrees. The chain's gain rises 0.83 dB from code 0 to 31 because MA's gm adds to y_sc.

At code 16 the model is within 0.28 dB of the transistors' worse sideband at every corner and temperature. Its a3 there equals the transistors' by construction, and what is left comes from the model's a1 and port ratio against the transistors' own fundamental at -30 dBm. At tt and 27 C, read at 2f2-f1, MA's gate term at code 16 is 288 1/V^2 at 71 degrees (340 from its gm3 alone), its drain terms 83 at -102 degrees, and the whole DC part 122 at 92 degrees. The residual is 232 at -79 degrees, larger than the whole two-tone a3 (114 at -69 degrees).

MA's mixed term d3I/dvg^2 dvd rises with code (0.0020, 0.0055, 0.0094 and 0.0108 A/V^3 at codes 0, 5, 16 and 31 at tt and 27 C), while d3I/dvg dvd^2 stays below 2e-4 A/V^3 (model_codes.csv of the run).

With the tank capacitor at twice its area in a scratch copy of lna_stage, zd_ohm fell from 210.3 to 80.4 ohm at tt and 27 C and the chain's gain at code 16 from 15.6 to 7.2 dB (model bench's block run only, before the drain terms were added, which do not touch a1).

M1's own gm3 is negative at every corner and temperature (m1_gm3 from -0.059 A/V^3 at ff and 85 C to -0.127 A/V^3 at ss and -40 C), as the design review asks in its row 3.

One run at tt and 27 C takes 59 s of CPU time (`/usr/bin/time make model-params`, one core). The six runs that CI makes (tt, ss and ff at -40 and 85 C) took 413 s together (`/usr/bin/time signoff sim signoff/scila.toml model --corner tt,ss,ff -j 2`), 69 s a run. The two-tone transient at code 16 (about 23 s) and the block ac runs (about 20 s) take most of it. At ss and ff the trim quantity adds a deck of operating points and a second set of sweeps at 1.2 V. With the residual fitted at three codes and the transistors' two-tone at the trimmed code, a run on the schematic core took 3 to 3.5 minutes of wall time, two runs at once on the shared machine (note "Trim on the model").

The bench prints the model's IIP3 against the transistors' at the trimmed code itself. Its difference is the row model_iip3 (at most 1 dB). The runs with MR of 192 um and of 128 um, and the trim on the model, are in the note "Trim on the model" and the record "Model trim at each corner".

## Both gain modes

The bench runs its block decks, DC sweeps and residual fit once with the chain's low_gain pin low and once with it high, and writes a1, a3 and idd for every code in each mode. The high-gain residual is fitted at codes 0, 16 and 31 as before. A two-tone transient costs about a minute and a half, so the low-gain residual is fitted at code 16 alone and keeps the high-gain residual's dependence on the code, scaled in size and phase onto the low-gain fit. gain_error_db is the worse of the two modes' distances from the chain at codes 0, 16 and 31.

Figures from the model bench in `.ci/run` on a clean clone of 821a2a1 (drawn and extracted core). The transistors' low-gain IIP3 at the fused code is the iip3 bench's of the same run, at the same code.

| figure | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---:|---:|---:|---:|---:|---:|
| gain_error_high_db | 0.0061 | 0.0200 | 0.0086 | 0.0072 | 0.0186 | 0.0413 |
| gain_error_low_db | 0.0058 | 0.0101 | 0.0105 | 0.0101 | 0.0078 | 0.0155 |
| code from the search on the model | 18 | 18 | 16 | 16 | 17 | 17 |
| model_iip3_error_db (high gain) | 0.192 | 0.039 | 0.094 | 0.137 | 0.053 | 0.140 |
| low gain at code 16, transistors and model (dBm) | 5.47, 5.43 | 11.12, 11.08 | 1.76, 1.76 | 4.35, 4.45 | 3.96, 3.97 | 5.98, 5.98 |
| low gain at the fused code, iip3 bench and model (dBm) | 5.80, 6.09 | 12.79, 16.34 | 1.79, 1.76 | 4.36, 4.45 | 3.52, 3.59 | 5.32, 5.42 |

At code 16 the model meets the transistors' low-gain figure by construction, apart from a1 and the port ratio. At the fused code it is within 0.3 dB at five conditions. At tt and 85 C the fused code lies near the low-gain null, where the IIP3 changes fast with the residual, and the model reads 3.5 dB high. No row judges the model's low-gain IIP3, and `make trim` prints it beside the transistors' figure where the sign-off run has one.

Run time: one run at tt and 27 C took 402 s of CPU time with the low-gain residual at code 16 alone (`/usr/bin/time signoff sim signoff/scila.toml model --corner tt --at temp=27 -j 1`, with two other runs on the machine). The two-tone transients take most of it: about 46 s for each of the four model_tones decks and 90 s for the transistors' two-tone at the trimmed code. The low-gain block decks add 55 s and the low-gain sweeps 8 s.
