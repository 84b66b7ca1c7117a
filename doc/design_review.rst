Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and a second reading of the plan against the specification followed. Each row below is a failing case that the reading showed, with the fix that the design carries and the test or run that covers it. Rows 1 to 12 come from the first review and rows 13 to 16 from the second.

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
     - MA's source is on s. The trim offsets are D at Rg's far end and k x D at Ra's, with k from an ac run at the same corner, and Cc is near ten times MA's gate capacitance.
     - ``iip3`` bench (prints k and the code), rows iip3 and iip3_mismatch; ``make iip3-sweep``
   * - 2
     - MA's gate capacitance, seen through Cc at g outside the degeneration loop, costs 3.5 to 5.4 dB of transconductance and can leave no Ls that gives 50 ohm.
     - high
     - MA's source on s puts its gate capacitance inside the loop, and the match is tuned with it at codes 0 and 31.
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
     - not built yet; the layout and the analog configuration are listed as pending
