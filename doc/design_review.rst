Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan.
Each row is a case that a reviewer worked through and showed to fail, the fix now in the design, and the
bench or run that must show it. The second group holds the cases of a later reading of the plan, and the
third the faults that the first simulations of the circuit found in the plan itself.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Polarity. Node B is the only inversion in the forward path, so a step sourced into the input
       must come out of iout. A step of the wrong sign made the test copy negative and FAIL latched
       at every corner.
     - high
     - iin sinks and iout sources. The 16 uA step is sourced into the input node. Every bench computes
       its gain with the sign, and an inverted gain reads as a large error.
     - ac (sign of dc_gain), step, testmode, mismatch
   * - Offset. Every copy carries bias and the loop passes each ratio error to iout at about unity.
       At 50 uA and 1.5% a copy, mean + 3 sigma came to 5 to 6 uA against 3 uA.
     - high
     - I_U is 25 uA. Integrator units are 31 um² each. Bias-only sources are PMOS units of 16 um².
     - mismatch offset_ua at slow_cold (40 samples); offset budget in the design notes
   * - Mirror poles at 5 f0 raised f3db to 52 MHz and the shape error to 1.3 dB.
     - high
     - Poles are kept high, and the phase that remains is taken back by a lead resistor in series with
       MIM 1 (third group). The cutoff is set with every pole in place.
     - ac shape_err_db and f3db_mhz at every corner, step overshoot_pct
   * - Screen margin. A separate test copy with its own bias differs from the output by more than the
       window's margin.
     - high
     - The output branch itself is steered into the comparator in test mode. The step and both
       references come from one array of equal PMOS units.
     - mismatch screen_ok, block_window bench
   * - Comparator speed. At 0.85 uA of overdrive a slow comparator read FAIL on a good part.
     - medium
     - The comparator input is a low-impedance node. It decides a 0.5 uA overdrive in 2.7 ns at
       typical and 4.4 ns at slow_cold, short of the planned 1 ns (open, on the pending list). The
       test samples 15 ns after the step.
     - block_window t_decide_ns at slow_cold, testmode at every corner
   * - Comparator in normal mode. A 10 uA signal crossed the 10 uA threshold and the copy's drain
       kicked g2.
     - high
     - test_en from the sequencer steers the branch. In normal mode the comparator carries no signal.
     - thd at every corner, testmode
   * - Headroom at nodes A and B. A cascoded copy draining into a node at one Vgs had no margin.
     - medium
     - Both integrators are wide-swing cascode mirrors whose copy cascodes sit at the same Vds as the
       diode-leg cascodes, so the copy into node B is matched at about 0.43 V. iin sits near 0.25 V.
     - ac and mismatch gain_err_db at slow_cold; operating points in the design notes
   * - Headroom of an NMOS cascode copy into a PMOS diode at slow_cold, 1.08 V.
     - high
     - The cascodes hold the copies' drains near 0.28 V. The feedback PMOS pair has little
       degeneration (55 mV), so at slow_cold, code 7 its diode node sits at 0.43 V and the cascode
       above integrator 2's copy keeps 0.16 V.
     - operating points at slow_cold, codes 0, 4 and 7, in the design notes; the full crossing runs
       are pending
   * - THD budget. The HD2 formula was twice too large and missed the cancellation between the two
       integrators.
     - medium
     - The corrected formula is used and I_U is set by the offset row.
     - thd at every corner at 1.08 V
   * - Estimating 3 sigma from 40 samples passes a design at budget only about half of the time.
     - medium
     - Budgets carry the 95th percentile of s/sigma (1.18).
     - mismatch gain_err_db and offset_ua
   * - Cutoff spread from the mobility law, plus a MIM-heavy C, used most of the 37 to 68 MHz window.
     - medium
     - The cutoff is centred at typical. Gate capacitance is a third of C. See the design notes for
       the spread seen so far.
     - ac f3db_mhz at slow_hot and fast_cold

.. list-table:: Cases from a second reading of the plan
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The test is never shown to fail a bad filter, and the 22 uA limit is never exercised. A
       reference built as 40 uA, or above_hi stuck low, still passes every run.
     - high
     - testmode runs the sequence three times after resets: idle (must PASS), input held at +8 uA
       (24 uA after the step, must FAIL) and at -8 uA (8 uA, must FAIL). pass is 1 only for all three.
     - testmode
   * - The feedback inverter cannot meet its pole and the offset and gain budgets together at any size.
     - high
     - The PMOS pair is degenerated with matched rppd (about 55 mV), which divides the Vth term of
       its ratio error by 1 + gm R. Its pole (430 MHz at typical) is part of the loop phase that the
       lead resistor takes back. The 40-sample run gives -2.0 to +1.4 uA of offset and -0.25 to
       +0.04 dB of gain at 3 sigma.
     - ac at every corner, mismatch offset_ua and gain_err_db
   * - The start-up bench passes a filter that has not started, because an idle input gives
       iout near 0 whether the bias is on or off.
     - high
     - The input is held at +10 uA through the ramp. The bench fails unless iout ends within 1 dB of
       +10 uA, and settle_ns is measured to that value.
     - startup

.. list-table:: Faults of the plan found in the first simulations
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The kit's gate capacitance is about 5 fF/um² at these sizes, so gates cannot form most of a
       1 pF integrating C with devices that meet the offset budget.
     - medium
     - Gates give about a third of C and the MIMs the rest.
     - ac f3db_mhz at every corner
   * - The long copies' channel charge and the feedback pole add about 25 degrees of loop phase at the
       cutoff. With ideal biases the peak rose by 0.3 dB and the shape error reached 1.5 dB at 2 f3db.
     - high
     - An rppd of about 3.4 kohm in series with MIM 1 puts a zero near 120 MHz. The shape error is
       0.43 dB at typical and at most 0.55 dB over the corners.
     - ac shape_err_db at every corner, step overshoot_pct
   * - A plain copy draining into a node 0.13 V below its diode's drain lost 3% of its current (near
       the edge of saturation the long devices' output conductance is high).
     - medium
     - Diode legs and copies are both cascoded at the same Vds (wide-swing cascode mirrors).
     - ac dc_gain, mismatch gain_err_db
