Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and a second reading of the plan against the specification followed. Each row below is a failing case that the reading showed, with the fix that the design carries and the test or run that covers it. Rows 1 to 12 come from the first review and rows 13 to 16 from the second. Rows 17 to 21 come from the review of the first circuit, rows 22 to 26 from the reading of the revised plan, and rows 27 to 34 from the work that followed. Rows 35 to 42 come from the review of the drawn core and the reading of the plan beyond the specification, and from the work on the benches, records, tank, input and buffer that followed, and row 43 from a failure met in that work. Rows 44 to 48 come from the reading of the plan to re-centre the trim range (findings T1 to T4 and the model's error where the trim lands). Rows 49 to 53 come from the reading of the plan beyond the specification as the low-gain mode was built (findings L1 to L5), and row 54 from a failure met in that work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The DC trim weighs MA fully, while at 5.5 GHz MA's gate sees only k (0.80 to 0.89) of M1's drive, so a DC null leaves 30 to 48% of M1's gm3 at RF.
     - high
     - The first circuit put MA's source on s and weighted MA by k^3. That arrangement cancelled nothing (row 17), and the weighting now follows row 22.
     - ``iip3`` bench (prints k and the code), rows iip3 and iip3_mismatch; ``make iip3-sweep``
   * - 2
     - MA's gate capacitance, seen through Cc at g outside the degeneration loop, costs 3.5 to 5.4 dB of transconductance and can leave no Ls that gives 50 ohm.
     - high
     - The first circuit put MA's source on s, inside the loop. With MA returned to vss its gate capacitance is at g again, halved, and the match is tuned with it at codes 0 and 31 (row 23).
     - rows gain, s11 and nf, each judged at the worse of codes 0 and 31
   * - 3
     - M1 sized for 300 fF runs near its own gm3 zero crossing, so at ff and 85 C its gm3 can turn positive and the search keeps no bit.
     - high
     - Cex (g to s) carries part of the loop capacitance, so M1 stays narrow and runs at twice its zero-crossing density.
     - ``iip3`` bench prints m1_gm3 (M1 with MA off) at every corner and temperature
   * - 4
     - A clocked sequencer draws 6 to 8 uA with clk running, over the 5 uA powered-down row, and RTL in d_cosim draws no current.
     - high
     - A kit clock gate stops every register after the synchroniser while en is low, and the supply bench runs the synthesised sequencer as kit standard-cell transistors.
     - row ipd (``supply`` bench at ff and 85 C)
   * - 5
     - vdd ramping with en high leaves the sequencer uncleared, ready can rise at once and the trim register never loads.
     - high
     - en is the macro's reset and must be low while vdd ramps (datasheet). A power-on reset would spend the powered-down budget.
     - ``top`` bench ramps vdd with en low; row logic_reset once the logic bench is built (listed as pending)
   * - 6
     - Under constant gm the current rises 30 to 41% from 27 to 85 C, so the plan's 7.6 mA became 9.9 to 10.8 mA.
     - high
     - rppd reference resistor and a 6.6 mA budget at 27 C.
     - row idd at -40, 27 and 85 C
   * - 7
     - A bias that never starts gives the same gain at 1 us and 3 us, so the wake row passes.
     - medium
     - The startup bench runs a supply ramp with en high and an en step after 2 us powered down, each against a forced start, and the function row runs at both temperature ends.
     - rows startup, function and function_tt
   * - 8
     - A tone held for 3 us needs up to 0.67 million time points, 150 to 230 CPU-minutes a whole run.
     - high
     - The tone is gated on 40 ns before each reading, so the step grows between windows.
     - CPU time of the ``top`` bench, recorded in the README
   * - 9
     - The buffer's share of the IIP3 budget was out of reach at +5 dBm.
     - medium
     - The buffer is budgeted at 0 dBm from a two-tone run of sf_buffer alone, and the other terms are tightened to keep -2.5 dBm at tt.
     - ``make buffer-ip3`` record; row iip3
   * - 10
     - A gain model from gate gain, gm and tank leaves out MA's gm, vg against vgs and the loss at x.
     - medium
     - The model's a1 is the product of three block figures from their own benches at the same corner and code.
     - row model_gain once the model is built (listed as pending)
   * - 11
     - The kit's bond-pad model is empty, so the benches would see no pad, and 100 to 200 fF moves S11 by several dB.
     - medium
     - Every RF bench carries a port fixture with a pad estimate and the kit's ESD diodes ahead of Lg.
     - rows s11, nf and stability
   * - 12
     - An instance temperature on a resistor may not give 290 K noise, and MA's fifth-order term at -40 C leaves a floor that no code removes.
     - low
     - The source resistor's temperature is set from the circuit temperature and checked on a bare resistor. The IIP3 row is judged at -40 C.
     - ``tests/test_nf.py`` (bare resistor at 290 K, series resistor at 3 dB); row iip3 at -40 C
   * - 13
     - The trim found at each corner's own supply is never tested at another supply, so drain-induced threshold shift in MA after fusing goes unseen.
     - high
     - The code is found at 1.2 V and 27 C at every process corner and sample, then held while IIP3 is measured at the corner's own supply and temperature. In this netlist the search at 27 C gave the same code at 1.2 V as at the corner's supply (code 9 at ff and 1.32 V, code 5 at ss and 1.08 V), so the predicted three-code shift did not appear.
     - ``iip3`` bench, rows iip3 and iip3_mismatch
   * - 14
     - ready can rise while MA's gate is still settling through Ra and Cc, and the gain row hides it.
     - medium
     - The case held: with Ra at 100 kohm, MA was 3.2 trim steps high when ready rose at ss and -40 C, while the gain was within 0.02 dB. Ra is now 20 kohm, and the top bench compares MA's current when ready rises with its final value, in trim steps.
     - project row ma_settle (``top`` bench), 0.14 steps at ss and -40 C
   * - 15
     - A model whose a3 holds only the cancelled input device reports IIP3 about 10 dB too good.
     - medium
     - The model gets a code-independent cubic term per corner for the other contributors, from two-tone block runs, and prints its IIP3 beside the transistor figure.
     - not built yet; the model is listed as pending with this rule
   * - 16
     - With one configuration of kind models, the core's DRC, LVS and extraction are never required.
     - medium
     - A configuration of kind analog for lna_core with its layout, whose extracted netlist the RF benches then simulate.
     - ``signoff run signoff/lna_core.toml`` (DRC, LVS, extraction, gain row); signoff/scila.toml gives lna_core the same layout, so every RF row runs on the extracted core
   * - 17
     - The gm3 cancellation sets nothing: the two-tone IIP3 moves by 0.3 dB over all 32 codes at tt, because MA's IM3 returns through Ls and through the gate-drain capacitance at x.
     - high
     - MA's drain is on d above the cascode and its source returns to vss on its own pin (sa), a series trap at s near 11 GHz takes M1's second harmonic off Ls, and MA was halved to 32 um. The front end's IIP3 at d now peaks with code, 4.5 dB above the worse end code at tt and 27 C on the extracted core against the 6 dB aimed for (three recorded attempts, RF stage, cancellation at the drain). The macro's IIP3 at the trimmed code is 0.19 dB below the sweep's best at tt.
     - ``make iip3-sweep`` (front end from d beside the macro at rf_out, three corners); rows iip3 and iip3_mismatch; the 6 dB rise is listed as pending
   * - 18
     - The buffer caps the macro: sf_buffer alone is -1.9 dBm port-referred at tt and -6.1 dBm at ss and -40 C against its 0 dBm budget.
     - high
     - The buffer's sink is fed from a constant-gm share plus a threshold reference that falls with temperature, and is shorter (L 0.18 um) so it stays out of triode at ss. The share is now -0.8 dBm at tt and -4.1 dBm at ss and -40 C. The rest is the follower's headroom at 1.08 V, which no sink size fixes (sf_buffer linearity).
     - ``make buffer-ip3`` record; rows iip3 and idd
   * - 19
     - The tank and the input are tuned high at tt so that the slow corner's wcs capacitors pull them back, which fails when MOS and capacitor corners do not move together.
     - high
     - Both resonances are centred for typical capacitors on the extracted core (RF stage on the extracted core), and every MOS corner is run against bcs and wcs passives at both temperature ends.
     - ``make crossings`` (doc/results/crossings.md); misses there are listed as pending
   * - 20
     - NF misses at ss, 1.08 V and 85 C (5.03 dB).
     - medium
     - A larger tank resistance raises the gain ahead of the buffer, and the buffer's gate resistor is about 25 ohm. A larger loop capacitance with less Lg was tried and made the noise worse (RF stage cancellation at the drain, Noise attempts).
     - row nf at every corner; the crossing ss with bcs passives at 85 C is listed as pending
   * - 21
     - The start-up check's forced reference is itself a start-up, because its operating point converges only through the transient fallback.
     - medium
     - The forced run has a deck of its own with the start-up gate held at vss and nodesets on the bias nodes. Its operating point converges by plain Newton iteration, and the bench fails if the log shows gmin, source or transient stepping.
     - ``startup`` bench (prints the iteration count of the forced operating point); row startup
   * - 22
     - Off s, weighting MA's DC gm3 like M1's lands the search on a code worse than no MA at all, because the loop halves M1's IM3 and MA's drive leads M1's by 30 to 60 degrees.
     - high
     - Each device's DC gm3 is weighted by the cube of its drive and the transfer of its own drain current to d, magnitude and phase, from an ac run at the corner's process, 1.2 V and 27 C. The search compares the weighted sum with a fixed offset of +0.10 A/V^3, because the RF null lies above the weighted DC null (M1's IM3 under the swing at x, the buffer's input at d).
     - ``iip3`` bench (prints weight, phase_deg and code); ``make iip3-sweep`` (trimmed code against the peak). On the extracted core the offset leaves the code three steps above the front end's peak at tt, at 0.19 dB below the macro's best.
   * - 23
     - Off s, MA's gate capacitance sits at g outside the loop and raises Lg's share of the noise.
     - high
     - MA was halved to 32 um, so its gate capacitance at g through Cc is half the first circuit's, and the match was redone with it there.
     - rows nf and s11 at codes 0 and 31
   * - 24
     - The analog configuration lists lna_core alone, so the ac run has no definitions for the other leaves and ngspice stops.
     - high
     - The ac deck includes the schematics of bias_cgm, sf_buffer and inductor_q10 itself, and signoff replaces them where a configuration lists them.
     - ``signoff run signoff/lna_core.toml`` (gain row on the extracted core)
   * - 25
     - With bcs resistors the constant-gm current rises as 1/R^2, so the enabled current at tt and 85 C would pass 10 mA, which the specification bounds at typical passives only.
     - medium
     - The supply row stays at typical passives. The figure with bcs resistors is printed in the crossings table as information, and the buffer's threshold reference no longer follows the constant-gm current alone.
     - ``make crossings`` (supply section); row idd
   * - 26
     - MA's weak-inversion gm3 moves against the reference over temperature, so the held code cannot sit on the peak at -40 or 85 C.
     - medium
     - The code must land on the peak at 27 C. At -40 and 85 C the held code is judged against the row, and its distance from that corner's peak is printed. At ff and 85 C the peak lies at code 0, below the DAC's range.
     - ``make iip3-sweep``; row iip3 at -40 and 85 C
   * - 27
     - The start-up fault was planned but not planted, so no run showed that the startup row catches a start-up device that never conducts.
     - medium
     - tests/faults/startup_gate.patch ties the start-up device's gate to its source in bias_cgm. It is planted in a copy by the sign-off command and fails the startup row at every corner (ratios near zero).
     - faults check of ``signoff run signoff/scila.toml``
   * - 28
     - The buffer's new threshold reference is a three-stage loop with 0.5 pF on one node, and its phase margin was 19 to 30 degrees.
     - high
     - About 16 kohm of rppd in series with the capacitor puts a zero near 20 MHz, for 62 to 73 degrees over the corners. The beta multiplier's positive loop gain stays below 0.7.
     - ``bias_loop`` bench (Tian's method on a checked copy of the loop); project rows bias_loop and bias_loop_beta
   * - 29
     - The stock flow built a clock tree on clk as well as on the gated clock, with sg13g2_buf_4 cells and delay buffers for the clock gate's insertion delay. clk runs while en is low, so with the routed netlist in the supply bench the macro drew 9.0 uA powered down at ff and 85 C, against 5 uA. The bench had run the Yosys netlist, which has no tree.
     - high
     - The flow builds a tree on gated_clk alone with sg13g2_buf_1 and no insertion-delay buffers, and ``make seq`` builds the supply bench's sequencer from the routed netlist. 2.65 uA at ff and 85 C.
     - row ipd (supply bench on the routed netlist); rows flow_setup, flow_hold and flow_route
   * - 30
     - With 0.25 ns of clock uncertainty on hold as well as setup, hold repair put 19 delay cells into the sequencer, each adding leakage to the powered-down budget.
     - low
     - Hold uncertainty is 0.05 ns, since the tree is propagated by then. Two delay cells remain, on the synchroniser.
     - rows flow_hold and ipd
   * - 31
     - MA's gate is not pulled to vss while the macro is powered down, as the plan says. va and ga rest at 0.16 to 0.18 V, where MR takes only the DAC units' leakage.
     - low
     - None. MA's current there is part of the powered-down figure (2.65 uA at ff and 85 C, row 5 uA), and a pull-down on va would put another switch into the drawn core. The datasheet states the resting level.
     - row ipd; MA's gate in the top bench (datasheet, wake-up plot)
   * - 32
     - On the extracted core MA's DC gm3 does not rise with code to code 31, as the plan assumes. It peaks near code 15 at tt, 20 at ss and 11 at ff (27 C), where MA nears moderate inversion, so a successive approximation could keep bit 4 on the falling side.
     - medium
     - None in the circuit, because a wider MA adds gate capacitance at g. At every corner the weighted net gm3 at code 16, the first trial, is above the offset (0.155, 0.194 and 0.128 A/V^3 against 0.10 at tt, ss and ff), so the search clears bit 4 and goes on below the peak, where the net rises with code.
     - ``make trim`` (record "Model trim at each corner" lists every trial); rows iip3 and iip3_mismatch
   * - 33
     - The iip3 bench took each point of its gm3 sweeps as a separate operating point. At ss and -40 C one point stopped 1 uA short of convergence, MA's gm3 at code 8 read -3.86 A/V^3 against +0.24 beside it, and the search kept bit 3.
     - medium
     - Each sweep is one dc analysis, so every point starts from its neighbour. The search then lands on code 4 at ss, as the model does, and the row reads -3.03 dBm there.
     - rows iip3 and iip3_mismatch; ``make trim`` (the model's code beside the bench's)
   * - 34
     - The model's IIP3 is memoryless, while the chain's two IM3 sidebands differ by 1.0 to 2.7 dB, and the code-independent cubic term changes in size with code. At the trimmed code the model reads up to 1.2 dB below the transistors (tt, 85 C).
     - low
     - The residual is fitted on the worse sideband at code 16, and the weights are taken at each sideband's own frequency, so the model is within 0.28 dB of the transistors at code 16 everywhere and within 1 dB at the trimmed code except at tt and 85 C. The note "Trim on the model" records the attempts.
     - ``make trim``; model bench (prints model_iip3_mid_dbm beside iip3_mid_dbm)
   * - 35
     - The benches stopped their own simulations after a wall-clock limit (900 s for each ngspice run, 600 s for Icarus in the model bench, 60 and 120 s in the logic bench, 15 minutes for the flow). On a loaded machine a correct run could be killed and its row failed, while signoff already bounds each bench by its minutes.
     - medium
     - Every bench, the flow script and the record scripts run their tools without a time limit of their own. The limits stay by count.
     - tests/test_bench_timeouts.py (no bench passes a timeout to a subprocess or names TimeoutExpired)
   * - 36
     - The top bench held a 50 ps step over 4.02 us, about 117,000 time points, although its tone is on only around the two readings. Seven runs took 43 of the spec check's 134 CPU-minutes.
     - medium
     - The step limit is 1 ns, which acts only between the tone windows, because truncation error holds the step near 3.5 ps while the tone is on. Each window closes with its reading. 369 s became 141 s at tt and 27 C.
     - known-tone comparison of the old and new decks at tt, 27 C and ss, -40 C (design note "Run time of the transient benches"), every reading within 0.0003 dB; CPU times in the README's Run time section; ``.ci/run`` in 838 s on a clean clone
   * - 37
     - On a fresh machine ``make tables`` and ``make check`` stopped at the first Python step, because only CI's script installed NumPy, pytest and matplotlib.
     - medium
     - ``make packages`` installs requirements.txt once into a stamp in build/, and every target that runs Python depends on it. CI calls the same target.
     - ``make packages`` with an empty HOME on a machine without pytest or matplotlib, then ``make test`` (183 passed); ``.ci/run`` on the final tree
   * - 38
     - MA's gate rests at 0.16 to 0.18 V while powered down (row 31), and MA is 32 um wide at the full supply on d, so its share of the powered-down current was not known.
     - low
     - None in the circuit. On the extracted core at ff and 85 C ga rests at 72 mV and MA draws about 0.39 uA of the 2.65 uA (15%), of which 0.33 uA would go with ga at vss. The sequencer draws 1.74 uA. The datasheet gives MA's share.
     - supply bench at ff and 85 C on the extracted and schematic cores, as committed, with ga forced to vss, and with MA's drain current read by name on the schematic (note "MA while powered down"); row ipd
   * - 39
     - The specification places the auxiliary device on the main device's drain, while MA's drain is on d above the cascode.
     - low
     - The datasheet states the departure and its measured reason. On x the IIP3 moved by 0.3 dB over all codes (1.7 dB with MA's source on vss), and on d the front end's IIP3 peaked 4.5 dB above the worse end code at tt and 27 C (4.4 dB with the tank and buffer of rows 41 and 42).
     - design note "RF stage, cancellation at the drain" (Why the cancellation did nothing, Attempts); record "IIP3 against trim code"
   * - 40
     - The crossings record predates the iip3 bench's single dc sweeps, so its IIP3 and code columns come from the older search. Its script ran each crossing's six benches one after another and started the supply runs only after every crossing, and a bench that gave no figure was only marked "no figure" while its row still read "none" missed.
     - medium
     - crossings/run.py runs every bench at every crossing as its own job, up to 8 at once and longest first, writes a failed bench as failed in its cells and in the last column, lists it under the runs that gave no figure, and replaces the record whole. The record was taken again on the final netlist.
     - tests/test_crossings.py; ``make crossings`` on the final netlist (doc/results/crossings.md, every bench ran at every crossing, no row missed)
   * - 41
     - At ss transistors, 1.08 V, bcs passives and 85 C the gain was 11.22 dB and NF 4.77 dB, and at ss and 85 C in CI the gain had 0.67 dB of margin and NF 0.06 dB.
     - high
     - Ld is 1.8 nH where it was 1.2 nH, so the tank capacitor is only about 40% of the capacitance at d and the capacitor corners move the tank less. The resistor across the tank is gone, and Ld's own loss sets the loaded Q. Ls is 0.59 nH, which takes the real part of the input back to 50 ohm against the larger swing that d feeds back to g through MA, and Lg is 6.08 nH. With the buffer of row 42 the worst gain over the CI corners and crossings is 15.95 dB (ss, 85 C), NF 3.94 dB (ss, bcs passives, 85 C) and S11 -12.5 dB (ss, bcs passives, 85 C), against 13 dB, 4.0 dB and -10 dB aimed for.
     - ac, noise and sparam benches at every CI corner and every crossing (``signoff sim crossings/crossings.toml ac noise sparam --corner NAME``), ``make crossings`` (doc/results/crossings.md); design note "RF stage margins"
   * - 42
     - sf_buffer lost 3.9 to 4.5 dB from d to the mixer load, and its own IIP3 share was -4.1 dBm port-referred at ss and -40 C, because its MOS sink went into triode under the follower's source at 1.08 V.
     - high
     - The follower's gate is AC-coupled from d and biased from a replica diode, its source returns to vss through a 6 nH inductor, and a 1.5 nH series inductor with 2 pF couples it to the load. It loses 2.1 to 2.4 dB from d to the load, and its share is 5.05 dBm port-referred or more at its five corners (least at ff and -40 C). The macro's IIP3 at the trimmed code at tt and 27 C is 3.08 dBm (code 1), against +2 dBm aimed for and 0.50 dBm before.
     - ``make buffer-ip3`` (doc/results/buffer_ip3.md, port-referred from the ac bench's gain to d at each corner); iip3 bench at tt and 27 C; design note "sf_buffer gain"
   * - 43
     - With Cb at 3.8 pF and Rg at 43 kohm, taken for 0.2 nH less Lg and 0.06 dB less NF, M1's current 0.55 us after en was 63% of its forced value at tt and -40 C, and MA was 2.2 trim steps from its final current when ready rose.
     - high
     - Cb is 2 pF and Rg 22 kohm again, with Lg re-centred to 6.08 nH. The startup ratio is 0.976 at ss and -40 C, at a cost of 0.11 dB on the worst NF.
     - rows startup and ma_settle at every CI corner; design note "M1's gate at wake-up with a larger input capacitor"
   * - 44
     - A search on the sign of the weighted net gm3 alone stops far below the null: M1's own weighted gm3 is about -0.10 A/V^3 at tt and 27 C, and the macro's null lies near +0.09 A/V^3, so the search would stop at about 40% of the null's current and lose about 2.4 dB (T1).
     - high
     - The search keeps its fixed offset, measured again on the drawn core with MR at 128 um as the weighted net gm3 at the macro's two-tone best at 27 C and 1.2 V: 0.086 (tt), 0.083 (ss) and 0.068 A/V^3 (ff). TRIM_OFFSET is their mean, 0.08 A/V^3, and the datasheet's Trim section states it. The search lands on codes 17, 15 and 16, and at tt and 27 C the macro is 0.05 dB below the sweep's best.
     - two-tone and DC gm3 runs of the iip3 bench at codes 10 to 24 at tt, ss and ff, 27 C and 1.2 V (design note "Trim range re-centred", The search's offset); ``make iip3-sweep`` (record "IIP3 against trim code"); rows iip3 and iip3_mismatch
   * - 45
     - MA's drain is at vdd on d and MR's at its own Vgs, so DIBL moves MA's current with the supply, about 1 to 1.6% per 10 mV, and a code written at 1.2 V gives MA too little current at ss, 1.08 V and -40 C (T2).
     - high
     - Not fixed. Lengthening MA and MR was tried and lost the cancellation: at tt and 27 C on the schematic core the macro's peak fell from 5.34 dBm at 0.13 um to 3.17 dBm at 0.16 um and 0.90 dBm at 0.2 um, and at 0.3 um no peak remained, because MA's charge lags its gate in weak inversion at 5.5 GHz. MA and MR stay at 0.13 um and Cc is unchanged. The supply's share of the held-code loss is shown: 1.80 dB at ss, 1.08 V and -40 C and 4.89 dB at ff, 1.32 V and -40 C. About half of it comes from the cascode gates at vdd on the schematic; with the gates fed from an ideal 1.2 V on the drawn core the loss at ss and -40 C fell to about 0.2 dB, but 2.3 dB or more stayed at ff and the ff, 1.08 V, 85 C crossing fell to -1.70 dBm, so that fix was not taken. The held-code target stands in signoff/pending (iip3-held-code) after three recorded attempts.
     - ``make iip3-sweep`` (record "IIP3 against trim code", the summary's supply's share); design note "Trim range re-centred" (MA and MR keep the kit's shortest length, The supply's share)
   * - 46
     - A narrower MA would take about 40 fF out of the input loop, need about 2 nH more Lg and cost NF, and leave MA above the density where its gm3 follows its current (T3).
     - medium
     - The ratio is scaled in MR, which sits behind Ra and moves no RF node. MR is 128 um against MA's 32 um, with no always-on DAC units. The drawing's RF nets moved by less than 0.02 fF, so Ct and Lg stay, and the gain, NF and S11 held their margins at every CI corner and crossing.
     - ``signoff run signoff/lna_core.toml`` (DRC, LVS, dac_line fault, gain); net capacitances in design note "lna_core layout"; ``make crossings``
   * - 47
     - A span of 2.5 times the null in 31 steps puts the tt peak near code 12, and at ff and 85 C no under-cancelled point existed in the records (T4).
     - low
     - Code 0 leaves MA off, and the span was fixed on the drawn core: MR at 192 um, set from the schematic, put the extracted front end's null at code 21 and the macro's at 28, so MR is 128 um. The front end now peaks at code 14 at tt and 27 C and at codes 5 to 22 over the CI corners, with code 0 under-cancelled at every one of them (ff and 85 C included).
     - ``make iip3-sweep`` (record "IIP3 against trim code"); design note "Trim range re-centred" (The span is set in MR's width)
   * - 48
     - At the trimmed code the model read 0.90 to 4.49 dB below the transistors, so the production trim recorded an IIP3 that the part does not have (E2).
     - medium
     - The model bench fits the residual of a3 at codes 0, 16 and 31 and interpolates its size and phase, runs the transistors' two-tone at the code that its search finds, and prints both. They agree within 0.53 dB at every CI corner, and the difference is the project's row model_iip3 (at most 1 dB).
     - row model_iip3 at every CI corner; ``make trim`` (record "Model trim at each corner"); note "Trim on the model"
   * - 49
     - A split cascode cannot reach a 6 dB low-gain NF. At ss, 1.08 V and 85 C the tank's and buffer's noise rise against the halved signal, and half of each split device's channel noise reaches d, for about 7.4 to 8.3 dB (L1).
     - high
     - The mode splits the main stage's current as the specification asks, and the low-gain NF row is the project's own at 9 dB. The low-gain NF is 6.21 dB at worst (ss, 85 C).
     - row low_gain_nf at every CI corner; ``make crossings`` (record "Corner crossings")
   * - 50
     - One fused code may not serve low gain at ff and 85 C, where the buffer's IM3 no longer covers the over-cancellation and the low-gain best code lies below the fused code (L2).
     - high
     - The DAC reference is scaled in low gain by two more reference diodes (4 of 6). Low-gain sweeps on the drawn core at scale 1/2 put the best ratio at about 0.41 (ff, 85 C), 0.75 (tt, 27 C) and 1 or more (ss, -40 C), and two thirds is the nearest tap to their geometric mean, 0.68. The low-gain IIP3 at the fused code is 1.79 dBm at worst (ss, -40 C) and 5.32 dBm at ff and 85 C.
     - row low_gain_iip3 at every CI corner; ``make iip3-sweep`` (record "IIP3 against trim code", Low gain at the fused code); design note "Low-gain mode" (Reference scale)
   * - 51
     - MA's gate-drain capacitance sees half the swing at d in low gain, so g loses 11 to 16 fF through Cc and the low-gain S11 falls to about -7 dB at ff and 85 C with bcs passives (L3).
     - medium
     - ga keeps its capacitance: a 25 fF MIM (XCGH) is switched from ga to vss in low gain by XSG. The low-gain S11 is -12.4 dB at worst (ss, -40 C). The same capacitor narrows the step's spread over the corners (row 54).
     - rows low_gain_s11 and low_gain_step at every CI corner; ``make crossings``
   * - 52
     - M2C the size of M2B adds 40 to 50 fF at x, about 0.08 dB of NF at ss and 85 C, where 0.06 dB was left (L4).
     - high
     - M2C is 22 um, not 60 um (row 54), drawn in M2B's diffusion so that its fingers share x strips with M2B's. The drawing added 4.8 fF at x and 2.6 fF at d, and Lg went from 6.08 to 6.00 nH to put the S11 minimum and the gain peak back at 5.5 GHz at tt and 27 C. The worst high-gain NF is 3.96 dB (ss, 85 C), against 3.95 dB before.
     - row nf at every CI corner; ``make crossings``; design notes "lna_core layout" and "Low-gain mode"
   * - 53
     - The low-gain runs add about 35 CPU-minutes to the spec check, and CI does not close at 30 minutes (L5).
     - medium
     - The low-gain two-tone and the mid-code two-tone run in the iip3 bench's corner runs, not in its mismatch samples, the model bench fits its low-gain residual at code 16 alone, and the top bench's three mode readings have 25 ns tone windows. ``.ci/run`` took 1385 s on a clean clone, with 1236 s in the spec check of signoff/scila.toml.
     - ``.ci/run`` wall time (README, Run time)
   * - 54
     - With M2C the size of M2B the step was 8.65 dB at tt and 27 C. M2A's drain swings with the tank, so M2C takes more than half of the signal current, and the feedback from d to g through MA halves with the swing. At 32 um the step still spread from 4.81 dB (ss, -40 C) to 7.25 dB (ff, 85 C).
     - high
     - M2C is 22 um and ga is held in low gain (row 51). The step is 5.58 to 6.39 dB over the CI corners.
     - row low_gain_step at every CI corner; fault m2c_gate (caught by low_gain_step, 1.3 to 2.9 dB); design note "Low-gain mode"
