Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan.
Each finding below is a case worked by hand that broke the plan, with the fix and the run that covers it. No
limit of the specification was eased. A finding marked *open* has no covering run yet, and its row or part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_hot, full code on an axis, 5 um NMOS switch. Junction plus twice the gate-drain overlap of both
       devices is 13 to 23 fF per slice, and with codes offset by 16 the array efficiency falls to 27 to 32%.
     - serious
     - Drain budget counts junction plus twice the overlap (3 to 4 fF per um of NMOS). Quarter codes are sign
       and magnitude, so all 32 slices switch together on an axis. Array re-sized (28 to 30 fF unit, NMOS
       about 5 um).
     - Rows ``array_efficiency`` and ``output_power`` at every corner, and ``array_alone`` on the drawn array
       alone. The slice development bench (``make slice_check``) prints the VDDA power of a slice on in one
       quarter. It is a recorded run, not part of CI.
   * - 2
     - ss, NAND4 inputs in the same order in every slice. The end edge of a quarter on the bottom stack
       position is 6 to 16 ps later, giving 1.3 to 4 deg of phase error at the full codes.
     - serious
     - Quarter p drives NAND4 stack position (p + k) mod 4 in slice k.
     - The NAND4 and its rotation were removed with the pulse-gate slice. The quarter gate that replaced them
       has split stacks, so both of its inputs see each stack position in every slice (fourth round).
   * - 3
     - ss or ff_cold, converter at 48% duty and 92 ps leaves. An 8 to 10 ps gap at each handover lets the
       NAND4 inputs all be high for 17 to 37 ps, so shared slices dip.
     - serious
     - Adjacent pulses overlap by 5 to 15 ps at every leaf and corner, mismatch included.
     - Superseded by the fourth round: a slice on in two adjacent quarters now sees one 50% select with the
       other input held high, so no handover and no dip exist.
   * - 4
     - A mismatch sample with late Q-side edges. Pulse centres all move together, so a pulse-centre
       quadrature figure reads 0 while the output errs by half the skew.
     - serious
     - ``lo_mismatch`` builds each selected slice's on-arcs from its own select edges at the eight full codes.
     - Tcl tests of ``tests/lo.test`` (Q-side selects late by dq read dq/2, a duty common to all four selects
       reads 0), and the row ``lo_quadrature_mismatch``.
   * - 5
     - ss_cold, where delay sigma is about 1.4 times that at tt. Samples at tt alone miss the worst corner.
     - serious
     - 20 samples at each of the four corners.
     - The row ``lo_quadrature_mismatch`` itself.
   * - 6
     - ss_hot, axis against diagonal full code. The switching load per slice differs by 5 to 9 fF and moves
       its edge by 2 to 4 ps.
     - serious
     - Phase budget re-split (array 1.5 deg, LO systematic 0.5 deg, LO mismatch 2.5 deg, margin 0.5 deg).
     - Rows ``phase_error`` and ``am_pm`` at every corner.
   * - 7
     - Any bench without mismatch. A symmetric divider in a noiseless transient may never start, and a
       free-running divider with no clock gives ordered pulses that a naive start-up figure counts as lock.
     - serious
     - Lock means the phase 1 period within 1% of 409.8 ps at a fixed phase to CKP for 16 cycles. Benches
       without mismatch start the divider from a defined latch state. ``lo_startup`` injects the seeded
       thermal noise current of a divider load, since it must start from a supply ramp.
     - Row ``lo_startup`` at every corner, and the Tcl tests ``lock-2.*`` in which a free-running or
       clock-less record is not lock.
   * - 8
     - ``model_agreement`` at code 32, tt. A model that drives the inductor from the array alone misses the pad
       and top-plate capacitance and reads 0.33 to 0.40 dB high.
     - serious
     - AC runs give series and shunt capacitance, and the model carries both with the pad.
     - Row ``model_agreement`` at every corner, whose parameters come from AC runs of the drawn array at the
       carrier, and the model test ``model-5.1``.
   * - 9
     - ``evm`` at every corner. A model step of T/64 rounded to femtoseconds puts the carrier 48.6 ppm off.
     - serious
     - Integer time base (carrier 64 steps) and demodulation by sample index.
     - Row ``evm`` at every corner, and the Tcl test ``evm-2.8``, in which a carrier 50 ppm off fails.
   * - 10
     - The model 0.8 dB low at every code passes a signed maximum of 0.5 dB.
     - minor
     - ``model_agreement`` prints the largest absolute difference.
     - The model tests ``model-8.1`` and ``model-8.2`` (1 dB low and 1 dB high both give 1 dB).
   * - 11
     - ss_cold against ff_cold. A resistor-set tail current moves -45% to +35%, and the CML swing falls 20 to
       37% at ss_cold.
     - minor
     - CML stages sized for the ss_cold swing.
     - The LO generation development bench (``benches/dev/lo_gen.sp``) at half the bench clock level at
       ss_cold and ss_hot, recorded in the design notes. It is not part of CI.
   * - 12
     - A CI run on 8 cores takes 25 to 30 minutes, not 20.
     - minor
     - Run-time table completed, and circuit faults planted on the short LO-path rows.
     - ``.ci/run`` prints its elapsed time.
   * - 13
     - Power at typical, full code. LO trees and slice drivers cost about twice the first budget.
     - minor
     - Power budget updated to 31 mW.
     - Row ``supply_power``.

Second round: local pulse forming
---------------------------------

The first cut lost its 25% pulses in the eight-inversion trees at ss_hot and ss_cold. The plan then moved the
pulse forming next to the slices: the trees carry the four 50% clocks, one ``pulse25`` per group of four
slices forms the quarters from rising edges, and an on-arc budget, a new power budget and the layout of
``slice_array`` were added. One reviewer, again with only the specification and the changed plan, worked
cases through it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - ``model_agreement`` at code 32, tt. A 10 ps overlap makes every slice's arc 112.5 ps, which puts the
       transistors 0.62 dB above a model built on exact quarters at all five agreement codes.
     - serious
     - The one-slice transient at the model's corner gives the bottom-plate on-arc, and the model holds each
       quarter's closing edge late by the on-arc less a quarter.
     - The model test ``model-2.1``, and ``model_agreement`` and ``evm``, which take the on-arc from a
       transient of the drawn array driven by the trees at their own corner.
   * - 15
     - ``lo_startup`` after an EN pulse or a supply ramp. With the tails off every latch output returns to
       VDD, so the start split decays and the symmetric LO path sits at an exact equilibrium.
     - serious
     - ``lo_startup`` injects a seeded noise current across a divider output, sized from the load's thermal
       noise.
     - Row ``lo_startup`` at every corner, which prints the start time after each of the three events
       (``start_ns_supply``, ``start_ns_enable``, ``start_ns_clock``).
   * - 16
     - 315 deg full code with the LI and LIB trees 1 ps late and combiner positions 2 and 3 12 ps longer gives
       0.68 deg against a 0.5 deg systematic term.
     - minor
     - Tree skew under 0.5 ps. The combiner positions went with the pulse-gate slice.
     - Row ``phase_error`` at every corner, and ``on_arc_spread_ps`` and ``on_arc2_spread_ps`` in
       ``tx_phases``.
   * - 17
     - A clock sine that starts at full amplitude leaves an offset through the ``ck_input`` high-pass, 0.67 ps
       of I/Q skew at first and 0.17 deg after 2 ns.
     - minor
     - The clock amplitude ramps up over the first nanosecond in every bench.
     - The ``lo_mismatch`` sample mean at tt against the first cut's (see the design notes).
   * - 18
     - A 0 ps overlap at the mixer inputs at ss. The combiner conducts only while both handover inputs stand
       above the NMOS threshold.
     - minor
     - Overlap floor of 5 ps at the mixer inputs at every corner and sample.
     - Superseded by the fourth round, which has no handover.
   * - 19
     - Planted faults rerun their rows at every corner, about 30 CPU minutes, not 20.
     - minor
     - Run-time table updated to about 150 CPU minutes.
     - ``.ci/run`` prints its own elapsed time.

Third round: quarters formed in the slice
-----------------------------------------

The second plan still lost the quarter at ss_hot and ss_cold, in the eight stages between the pulse gate and
the switch. A change of the plan moved the forming into each slice. The phase lines carry the four 50% clocks
gated with EN, each slice selects the start and stop clocks of its I and Q quarters in four 2:1 muxes, inverts
the stop clocks, and forms the quarter right before its driver. The combiner rotation was dropped, because
every mux and gate is symmetric in its own stacks. One reviewer who had no part in the design worked cases
through the change with only the specification, the plan and the change in hand, before the array was
redrawn. The change was then built and drawn on the branch ``slice-formed-quarters``, and set aside when its
extracted array lost the quarter at ss_hot again and gave 15.2 deg of phase error at tt (design notes). The
findings below and their runs belong to that branch, and the development benches they name were those of
the branch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - 45 deg full code at ss. With one AOI22 for both quarters, the pull-up that ends a diagonal arc meets
       the other quarter's pair with both devices on, and the axis arc with one, so diagonal arcs end 2 to
       5 ps early and converter duty returns into the phase.
     - serious
     - A NAND2 forms each quarter and a NAND2 merges the two, so every arc edge meets the same partner
       states in every code class.
     - The slice development bench (``benches/dev/slice_check.sp``), which prints when a two-quarter slice
       turns on and off against one-quarter slices with the same clocks, with the clock duty set by its
       parameter ``duty``, and row ``phase_error`` at every corner. At tt the edges agree within 1.1 ps. At
       ss_hot the two-quarter slice starts 14 to 19 ps earlier and ends 12 to 33 ps later, moving with the line
       duty, because the one-quarter pulse is compressed there (design notes, phase-line duty). This part is
       *open*.
   * - 21
     - A mismatch sample at ss_cold. The arc edges now pass each slice's own muxes, stop inverter and quarter
       gate, which ``lo_mismatch`` does not carry, so about 0.6 deg of slice mismatch is never sampled.
     - serious
     - *Open.* The row ``lo_quadrature_mismatch`` is defined on the leaf edges and stays so.
     - ``benches/dev/slice_mismatch.tcl`` at ss_cold (schematic, ten seeds) estimates the slices' share at
       about 2 deg at three sigma (design notes, slice mismatch). No row carries it.
   * - 22
     - ss_hot, 0 deg full code. The formed quarter may still narrow to nothing in the driver.
     - serious
     - The slice was run at every corner before the redraw, and the forming gates were widened until the
       quarter survived there (design notes, quarters formed in the slice).
     - ``slice_check.sp`` at the four corners prints the plate peak and arc, and rows ``output_power`` and
       ``array_efficiency`` at ss_hot and ss_cold.
   * - 23
     - The extracted slice. Without the rotation, a wiring difference between the quarters' paths adds up
       over the array, and a 50% line beside its complement couples at a time set by the duty.
     - minor
     - I and Q halves drawn alike, the group's lines in the order PH1 to PH4 between grounded shields.
     - ``on_arc_q1_ps`` to ``on_arc_q4_ps`` and ``on_arc_spread_ps`` in ``tx_phases`` on the extracted array,
       and row ``phase_error``.
   * - 24
     - Diagonal full code at tt. Four mux chains switch in a slice on in two quarters, about 3.5 mW more.
     - minor
     - Smaller mixers and second mux levels, and tree leaves sized for the lighter load of a group clock gate.
     - Row ``supply_power``, and ``make power_split`` recorded in the design notes.
   * - 25
     - A CI run. The slice grows from about 38 to about 80 transistors, which slows every whole-circuit bench.
     - minor
     - *Open.* The run-time table is not re-costed, and CI stays over the 30 minute aim.
     - ``.ci/run`` prints its elapsed time.
   * - 26
     - Names. ``pulse25`` no longer forms a pulse, the overlap can no longer be seen on the phase lines, and the
       one-slice model run was defined for a pulse input.
     - minor
     - The overlap is the delay from a start clock rising to the stop inverter falling at the quarter gate
       inputs. ``lo_mismatch`` prints the clock duty of the lines instead, and builds the quarters from
       rising edges. The model run drives the slices through the group clock gates. The block keeps its name.
     - ``slice_check.sp`` prints the overlap, ``lo_mismatch`` prints ``duty_min_pct`` and ``duty_max_pct``.

Fourth round: the quarter formed at the slice's last gate
---------------------------------------------------------

The group pulse gates still lost the quarter at ss_hot and ss_cold, and on the drawn array at typical
transistors and 1.08 V as well. The plan then formed every quarter at the slice's last gate, a NAND2 of an I
select and a Q select that carry 50% clocks. One reviewer, with only the specification, the changed plan,
the cells of the time and the measured figures, worked cases through it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - ss_hot, a one-quarter arc against a two-quarter arc on the same LQB. A NAND2 at fanout 2.5 into the
       switch is still 9% from the rail when a 102.5 ps arc closes, so the arc closes early.
     - serious
     - NAND2 and select drivers sized against the difference of the closing edges.
     - ``make slice_check CORNER=...`` prints ``close_diff_ps`` and ``split_deg``. The difference is not
       under 1 ps at ss_hot and ss_cold, so row ``phase_error`` stays *open* there (design notes, closing-edge
       memory).
   * - 28
     - LI and LIB selects at 47% duty, LQ and LQB at 53%. Quarters 1 and 3 move one way and 2 and 4 the
       other, by 5.4 deg.
     - serious
     - Mux inputs alike, and the complementary trunks pulled together.
     - ``lo_mismatch`` prints ``duty_diff_pct``, and a Tcl test in ``tests/lo.test`` reads 5.4 deg from
       synthetic 47% and 53% selects.
   * - 29
     - Mismatch at ss_cold within 40 mW. Scaling the shared stages alone to reach 2.5 deg costs about 31 mW.
     - serious
     - Split of the term by block before sizing; if 2.5 deg cannot close within 40 mW, the analysis and
       three attempts are recorded.
     - Row ``lo_quadrature_mismatch`` at every corner and ``supply_power``. *Open* at ss_cold (design
       notes, slow corners on the extracted array).
   * - 30
     - ss_hot, axis against diagonal. If the split scales with switch resistance it passes the phase row
       alone.
     - serious
     - Cause measured before sizing the switch.
     - A development deck of switches and capacitors driven by ideal pulses (design notes, array phase
       against the code), and rows ``phase_error`` and ``array_efficiency``.
   * - 31
     - AM-PM at 12 dB back-off. An axis code of 8 leaves 24 slices holding the top plate.
     - serious
     - An AM-PM term of at most 6 deg in the phase budget, and the switch lever judged on AM-PM too.
     - Row ``am_pm`` at every corner. *Open* at tt (9.85 deg, design notes, AM-PM at tt).
   * - 32
     - ``lo_mismatch`` with all 32 select paths, about 130 CPU minutes over 80 samples with eight windows.
     - minor
     - Two code windows, (0, -32) and (0, 32), carry every select edge through both paths.
     - ``.ci/run`` prints its elapsed time.
   * - 33
     - A sign change that holds T1 and T3 high together may join the LI and LIB leaves.
     - minor
     - Any combination that sign and magnitude cannot give holds one select low, so the plate stays low and
       no two clocks meet.
     - ``make slice_decode CORNER=tt`` runs all sixteen combinations and EN low.
   * - 34
     - Typical transistors, 1.08 V, -40 and 85 degC, drawn array. The slice chain lost the quarter on the axis
       codes, a case that no locked corner held.
     - serious
     - The quarter gate of this round.
     - Row ``array_efficiency_tt_low_supply`` of ``signoff/slice_array.toml``.
   * - 35
     - Tapered switch driver after a smaller quarter gate. At tt, 1.08 V its one-quarter pulse needs more
       select overlap, and the drawn supply exceeds 40 mW.
     - serious
     - Not adopted, so AM-PM stays open at tt.
     - Design notes, tapered switch driver.
