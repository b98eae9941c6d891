Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan.
Each row is a case that a reviewer worked through and showed to fail, the fix now in the design, and the
bench or run that must show it. The second group holds the cases of a later reading of the plan, and the
third the faults that the first simulations of the circuit found in the plan itself. The fourth holds
the cases found when the first cut was read as netlists, operating points and waveforms and run at
crossings of the specified ranges, with the repairs made before the core was drawn. The fifth holds
what a reviewer who saw only the specification, the plan and the changed netlists found in the second
cut, which was by then already drawn. The sixth holds the cases that a reviewer who saw only the
specification, the plan and the landed netlists and results found in the plan's trim, cutoff search
and fourth-order version, before any of them was built. The seventh holds the cases that a reviewer
who saw the specification, the plan, the landed netlists and the first search's figures found in the
plan's search on held levels, before it was built.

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

.. list-table:: Cases from the review of the first cut
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The lowest cutoff is not at a sign-off corner. ff, 1.08 V, 85 C with MIM wcs gave 38.1 MHz,
       below slow_hot's 39.3 MHz.
     - high
     - A fifth corner, fast_hot, runs every row.
     - every row at fast_hot; cutoff 40.1 MHz there on the extracted core
   * - in_buf's common-gate device in triode at fast and hot. Node A 0.387 V, node X 0.297 V, 90 mV
       across the device, DC gain 0.955.
     - high
     - The headroom table was written first (design notes). The integrators are degenerated by about
       0.1 V, which lifts node A, and the feedback mirror is cascoded. The integrator cascodes still
       sit below PSP's vdss at fast_hot, because a cascoded diode needs more than the long devices'
       0.13 V of Vgs above vdss there (three attempts in the design notes). The DC gain is -0.24 dB.
     - project row dc_gain_fast_hot (ac.dc_gain_db within 0.3 dB); headroom deck in the crossing runs
   * - Letting node X track node A moves the triode into the sink. Node X near 0.22 V at fast_hot,
       each 18 uS of sink conductance costs 1.2% of gain.
     - medium
     - Node X stays where the first cut had it (vcg from a 1/3 um diode). Moving it was one of the
       three recorded attempts and only trades margin between the sink and the common-gate device.
     - headroom deck (sink and common-gate rows) at every crossing
   * - Degenerating the integrators runs out of stack under the feedback diode. At slow_cold, code 7
       the feedback copy and its cascode lost about 40 mV.
     - medium
     - The feedback mirror lost its own degeneration, which lifts its diode node by about 55 mV, and
       gained cascodes. At slow_cold, code 7 the feedback copy's cascode keeps 37 mV and the copy sits
       12 mV inside vdss.
     - headroom deck at slow_cold_code7
   * - The output copy sits outside the drawn centroid. It was the largest offset term (0.37 uA of
       0.62 uA).
     - high
     - The x2 copy is two units in the core, drawn with integrator 2's diode and feedback copy as
       O D F O O F D O between dummies.
     - LVS of the drawn core; mismatch offset_ua
   * - The 15 ns check has 3.2 ns to spare at slow_hot before extraction. above_lo rose 11.8 ns after
       the second step.
     - medium
     - testmode prints early_margin_ns within the idle sequence. The window comparator's shunt
       amplifier is faster (2.3 ns at typical and 3.2 ns at slow_cold for 0.5 uA of overdrive,
       against 2.7 and 4.4 ns).
     - project row early_check_margin (at least 2 ns) at every corner; 4.8 ns at slow_hot, the least
   * - The early-margin measure read in the wrong sequence voids the run. The +8 uA part crosses
       10 uA about 5 ns sooner, the -8 uA part never does.
     - medium
     - The measure is taken in the idle sequence only and reads -15 ns where above_lo never rises.
     - testmode at every corner
   * - The model cannot fit blocks that extraction flattened. With the core's layout key the
       integrators are no longer subcircuits in the bench netlist.
     - medium
     - The core keeps nodea, g2 and copy_drain as ports. The model injects a current at node A and
       at g2 of the extracted core among its real neighbours, inverts the port impedances into
       admittances and fits the loop from them. in_buf and out_mirror are fitted from their own
       subcircuits.
     - row model_cutoff (model.cutoff_err_pct at most 5) at every corner; the planted fault with the
       trim bus reversed at the top level, which only the assembled filter shows
   * - A pair drawn out of centroid order is caught by nothing. LVS merges fingers and the mismatch
       run draws no gradients.
     - low
     - The planted layout fault is a slip that a check catches: the via list of the layout script
       without Via3, which leaves the PMOS rows' tracks open.
     - fault in signoff/core.toml, caught by LVS
   * - The phase lead in the forward path flattens the stopband. -29.6 dB at 400 MHz and -41.0 dB at
       1 GHz at typical, against -36.1 and -52.0 dB for an ideal filter.
     - medium
     - The lead resistor is gone. Shorter, degenerated integrator devices and a cascoded feedback
       mirror without resistors carry less excess phase, and unequal MIMs set Q.
     - project row stopband (ac.stop_db at most -33 dB) at every corner; -35.2 to -37.5 dB extracted
   * - The comparator's own feedback loops are not shown stable. comp_in rings for a few ns after
       test_en switches at fast_cold.
     - medium
     - block_window steps the test current of a third comparator in test mode and prints how far
       high_gate and low_out swing back past their final values. The shunt amplifier was also made
       faster, and a small NMOS capacitor on high_gate keeps the follower loop damped.
     - project rows follower_loop_ring and shunt_loop_ring (at most 10%) at every corner; 4.2% at
       fast_cold, the most
   * - The cutoff must be centred once the core is extracted. Wiring adds capacitance to nodes A and B.
     - medium
     - The MIMs were set on the extracted core so that the lowest and highest cutoffs (40.1 MHz at
       fast_hot and 65.1 MHz at fast_cold) sit 3.1 and 2.9 MHz inside the window.
     - cutoff at every corner, extracted core

.. list-table:: Cases from the review of the second cut
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The cascoded integrator stacks cannot all saturate at fast_hot, whatever the cascode gate.
       Main Vgs is 0.355 V against 0.377 V of main and cascode vdss. With an ideal cascode gate swept
       from 0.56 to 0.70 V the best case was -11 mV idle and -57 to -64 mV at ±10 uA, and integrator
       1's copy gain there is 0.966 against 0.992 at slow_cold.
     - high
     - None in this cut. The DC gain row at fast_hot is met (-0.24 dB). The reviewer's proposals,
       plain diodes and copies into nodes A and B, or 0.5 um main devices with cascodes three times
       wider, were not tried.
     - pending (stack-headroom); project row dc_gain_fast_hot
   * - Output compliance. At fast_hot both output cascodes are saturated only for a load voltage of
       0.55 to 0.60 V. At 0.35 V the gain is -0.70 dB, at 0.73 V the offset is -0.94 uA.
     - medium
     - The compliance bench now measures the band at every corner: 0.41 to 0.79 V at the hot
       corners against the plan's 0.35 V to vdd - 0.35 V. Three attempts on out_mirror (wider
       cascodes, local cascode gate levels, another return stack) are recorded in the design notes
       and none was kept. The output copy's own saturation in the core sets the low end.
     - project rows output_band_low and output_band_high (compliance bench) at every corner;
       pending (output-compliance)
   * - Trim code 0 at slow_cold with ±10 uA and with the step. vbnc follows I_U, and the integrator
       main devices sit 40 to 96 mV inside vdss.
     - medium
     - None in this cut. The degeneration also shrinks the trim range. The trim bench gives the
       cutoff at every code and corner (-16.8 to -18.2% at code 0, +0.7 to +7.4% at code 7).
     - project rows trim_down and trim_up_sign (trim bench) at every corner; pending (trim-range);
       headroom deck at slow_cold_code0
   * - The vbpc leg ran in triode at every corner (-134 to -272 mV) and carried 15 to 30% less than
       I_U / 4, which put vbpc about 45 mV high and the PMOS units 7 to 8 mV inside vdss at slow_hot.
     - medium
     - vbnc's rppd now sits above its diode, so the vbpc leg mirrors the diode with a plain sink.
       The PMOS units clear vdss at every code-4 crossing. The sink itself still sits 58 to 162 mV
       inside vdss at several crossings.
     - headroom deck (v_vbpc_sink and the PMOS rows) at every crossing
   * - Test mode at fast_hot. The test cascode has 51 mV across it (comp_in 0.390 V, copy_drain
       0.339 V), the branch current shifts by 0.32 uA between modes, and test_en's edge drops
       copy_drain to 0.06 V for about 1 ns, dipping g2 by 33 mV and ringing the test current for
       55 ns. The test still passes.
     - low
     - None in this cut.
     - testmode at every corner; the mode shift measured again with crossings/mode_shift.sp
       (0.62 uA at fast_hot, no input); pending (test-switch)
   * - The feedback diode's cascode sits 77 mV inside vdss at fast_hot, because one vbpc serves the
       8/2 um PMOS units and the 16/0.4 um feedback pair. The mirror ratio errs by 0.42%.
     - low
     - None. The error is inside the DC gain row's margin.
     - headroom deck (f_feedback_diode_cascode)
   * - The headroom deck reported the feedback cascode's Vds against the copy's vdss and left out
       the feedback diode's cascode, the second output unit and the vbpc sink.
     - low
     - The deck is now written by crossings/stack_deck.py from one device list, each device against
       its own vdss, with the feedback cascodes and the vbpc sink added.
     - the headroom deck

.. list-table:: Cases from the review of the plan beyond the specification
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The search reads the filter's offset and gain as cutoff. Against a fixed 10 uA reference the
       crossing lies at (10 - offset)/(16 G) of the step, so a part at +1.65 uA reads 17% fast and
       one at -2.08 uA and -0.28 dB 20% slow. The launch flop's clock-to-Q (0.165 to 0.385 ns) and
       XSPICE's 1 ns bridge default were not counted.
     - high
     - The sequencer runs the search twice, on rising and on falling steps, and takes the mean of the
       two codes, since offset and gain move the two crossings in opposite directions. The
       co-simulation benches launch inject at the kit's clock-to-Q (0.22 ns, sg13g2_dfrbpq_1 in the
       typical Liberty). The mean holds only while both codes stay inside the trim range. At
       +3 uA and -3 uA a part outside the range reads in range (the RTL bench's expected verdicts).
     - RTL bench parts at 0, +3 and -3 uA (seq_rtl); the search bench at five corners (rows
       search_cutoff, search_in_range, search_time); the search bench on the 40 mismatch samples at
       slow_cold, run outside CI and recorded in the design notes; pending (search-offset)
   * - The window check after the search fails good parts at the trim's ends. A nominal part at
       fast_hot ends at code 7 near 48 MHz, below a threshold near 52 MHz, so a fourth trial at the
       search threshold reads slow and FAIL. At fast_cold code 0 lands 0.4% from the threshold.
     - high
     - The check judges the code found against the window's own limits, with a rising and a falling
       trial at the 55 MHz reference and at the 45 MHz reference, and never against the search
       threshold. A part is out of range only where both trials at a limit agree.
     - RTL bench parts that end at code 0 and at code 7 inside the window (seq_rtl); search_in_range
       at every corner, where fast_cold ends at code 0 and slow_hot and fast_hot at code 7; the
       planted fault int1_mim_side_doubled; pending (search-window), because the check's references
       are guard-banded by the comparator's delay spread
   * - The fourth order's early check at 20 ns lands on its overshoot. A part at +0.7 dB and +3 uA,
       which meets its rows, reads above 22 uA for cutoffs from 41 to 49 MHz.
     - high
     - The sequencer has a parameter for the early check's edge (EARLY_CHECK_CYCLES) and one that
       makes it read above_lo only (EARLY_READS_HIGH). The fourth-order version, which sets them, is
       not built yet.
     - the fourth-order version's testmode and RTL bench parameter set, not built yet
   * - The high-Q stage has no DC balance. With the unity positive-feedback copy cancelling diode 1
       at node A, only the feedback inverter's current is left, so the only DC solution has
       integrator 2 off.
     - high
     - A sink of one I_D2 at stage 2's node A, counted in the offset budget. Not built yet.
     - the fourth-order version's startup rows and a start-up run with the feedback copy's ratio at
       ±3 sigma, not built yet
   * - Stage 2's x1 output copy does not fit out_mirror. Its return sources 2 I_U, so a copy at I_U
       leaves 25 uA at iout with no input, and stage 2's integrators carry the 10 uA peak on 25 uA.
     - medium
     - Stage 2 runs at 2 I_U. Not built yet.
     - the fourth-order version's power, thd and mismatch offset, not built yet

.. list-table:: Cases from the review of the held-level search
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A negative baseline reads as zero. A part at -3 uA of offset has its baseline below DAC code
       0, so the level sits (1 - r) 3 = 1.3 uA too high, the threshold marks 56.6 MHz, the search
       ends at 55.3 MHz and the 55 MHz check, raised alike, passes it.
     - high
     - The freeze adds a pedestal of about 4 uA to the held current where it meets the level DAC,
       so readings span about -4 to +27 uA, and a reading at either end of the range (code 0 or
       127) fails the part.
     - RTL bench parts at -6, -3, +3 and +6 uA (seq_rtl); search_cutoff_mismatch on ten samples at
       slow_cold; the search on the 40 mismatch samples, run outside CI and recorded in the design
       notes
   * - The search truncates. Successive approximation ends at the highest code that reads slow, so
       the cutoff lands up to one step below the level, and with the level at 50 MHz the search ends
       at 46.7 to 51.5 MHz over the corners.
     - high
     - The search level sits half a mean trim step above the target, at 51.7 MHz, and the budget
       counts the trim term as one step below it.
     - search_cutoff at five corners; RTL bench parts whose cutoffs straddle the level at adjacent
       codes
   * - Reference settling sets the search time. Behind the comparator's 144 um2 mirrors about 18
       code changes at 121 to 181 ns take 2.2 to 3.3 us against 2 us, and above_lo needs ilo below
       ihi, which leaves no room for a 20 uA level.
     - high
     - The level DAC sources into the freeze's comparison node through its own cascodes and
       switches, with no mirror gate in the path, and the window's low reference is a fixed 10 uA
       again. The sequence counts cycles.
     - search_time at five corners; the DAC settling run at slow_cold (crossings, recorded in the
       design notes)
   * - Two budget terms were understated. i0 and i1 were each truncated and the level rounded
       again, so the threshold erred by -1.5 to +0.5 codes. The Q term was taken at a fixed
       omega0, while the row is on the -3 dB frequency.
     - medium
     - The level DAC has a half code (0.125 uA). Measurements use whole codes and trials the half
       code on top, so each measurement rounds. The design notes' budget gives both instants with
       the Q term at a fixed -3 dB frequency and the clock's duty cycle for a falling edge.
     - the design notes' search budget with bench figures; the search on mismatch samples
   * - Decision noise was in no budget and no bench. A freeze fast enough for the lag term has kT/C
       noise of about 0.065 uA rms at 85 C, and three freezes move the threshold by 0.08 uA rms,
       2.3% of cutoff at 3 sigma, which ngspice's transient does not show.
     - medium
     - A noise line in the budget, from .noise of the freeze in track mode integrated over its
       bandwidth.
     - freeze_noise at every corner (block_freeze)
