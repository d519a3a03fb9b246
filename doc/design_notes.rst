Design notes
============

Each failure met while the circuit was designed is kept here with its cause and its fix. Figures name the run
that made them and whether it was a schematic, model or extracted run.

LO generation
-------------

Divider swing at ss_cold
   With the clock common mode at 0.75 V the divider tails had only 0.10 to 0.19 V of drain voltage and lost a
   quarter of their current, so the swing fell to 0.23 V. The common mode was raised to about 0.85 V by a
   larger lower resistor in ``lo_bias``, and the loads were raised to 750 Ω, which gives 0.37 V at ss_cold
   (``benches/dev/lo_gen.sp``, schematic).

Slow divider edges
   Track and latch pairs of 20 µm and 16 µm loaded the other latch heavily. They were cut to 12 µm and 10 µm,
   which made the ss_cold output edges faster.

Mirror-load converter
   The first ``cml2cmos`` stacked a PMOS diode, the input pair and the tail, which has no headroom at 1.08 V
   and -40 °C. Its output ramped at 4 mV/ps and LI never toggled at ss_cold, so the preamplifier was given
   rppd loads.

PMOS gates from the preamplifier
   The preamplifier low level cannot go below its tail node (about 0.4 V at ss_cold), so PMOS pull-ups driven
   from it had only 0.7 V of gate drive. The preamplifier now feeds CMOS inverters.

Crowbar current with EN low
   PMOS keepers in the converter's cross-coupled pair fought the side inverters with the tail off, because both
   preamplifier outputs then sit at VDD (1.47 mW at tt with EN low). The PMOS keepers were removed, and the
   disabled LO generation draws 0.3 µW.

Trip-point biased inverter
   AC coupling the divider straight into a self-biased inverter failed at ss_cold, where a 1/2 µm inverter at
   its trip point draws about 2 µA and has a gain below one at 2.44 GHz. The converter keeps a resistor-loaded
   preamplifier (3.8 kΩ loads, about 0.5 V of swing at ss_cold), drives the NMOS gate of the next stage directly
   from it, and AC couples only the PMOS gate, which is self-biased through 21 kΩ.

Duty following the corner
   The split-gate stage gives 41% duty at ss_cold and 53% at tt, because the NMOS drive follows the
   preamplifier common mode. With PH1 = LI·LQB the overlap of adjacent pulses moved by about 4 ps for each
   percent of duty. Each pulse gate now starts its pulse on the rise of its own clock and ends it on the rise
   of the next clock (PH1 = LI·NOT(LQ)·EN, which equals LI·LQB·EN), so the duty drops out of the overlap. Every
   pulse edge is the rising edge of a converter output through the same gate, so the four pulses stay alike.
   ``benches/dev/lo_gen.sp`` (schematic) gives an overlap of 14.3, 6.2, 13.3 and 10.4 ps at tt, ss_hot,
   ss_cold and ff_cold.

Slow stop path
   With the start input at the top of the NAND, the stop edge had to recharge the node below it and added
   about 25 ps of overlap at tt. The stop input is now at the top of the stack.

Late stop rise
   With the converter duty above about 55% at ss_cold, LQ was still falling as LI rose, the stop node rose
   late, and PH1 became a runt. The buffer PMOS was made four times the NMOS and the NOR pull-up widened.

Slow start path
   From the LI rise to the PH1 rise took about 140 ps at ss_cold. EN was moved from the NAND stack into the
   stop NOR, so that the NAND is two high, which brought the delay to 114 ps.

Slices and LO tree
------------------

One-stage slice driver
   The bottom plate reached only 0.39 V at tt, because the NAND4, self-loaded by four PMOS drains, drove the
   switch through one small inverter. A three-stage taper, two-finger devices and a 4/11 µm switch fixed it
   (``benches/dev/slice_check.sp``, schematic).

NAND4 bottom stack position
   A rising NAND4 output for the bottom input must also charge the three internal stack nodes, so at ss the
   select node reached only 0.8 V. The NAND4 NMOS was narrowed to 2 µm with 3 µm PMOS. Position 3 still gives
   a 72 ps bottom-plate pulse at ss_hot, which is open.

Four-inversion tree
   The fixed 2/4.5 µm root saw a fanout of about 5 into the trunk wire and two branches, and its output reached
   0.27 V at tt. The tree was given six inversions with fanouts 1, 2, 4, 2 and 2.

Tree at the slow corners
   With balanced inverters at a fanout of 1.5, a 112 ps pulse loses 3 to 4 ps a stage at ss_hot, because the
   10 to 90% edges take half the pulse width, and it dies after six to eight stages. At tt the loss is 0.2 ps
   a stage. An eight-inversion tree skewed stage by stage (P/N of 1.85 and 2.65 alternating) kept the pulse
   alive at all four corners in ``benches/dev/tree_check.sp`` (schematic), but widened it by 18 to 42 ps
   (leaves of 154, 128, 147 and 141 ps for a 110 to 113 ps input at tt, ss_hot, ss_cold and ff_cold).
   In the whole circuit at tt the axis codes then gave 5.3 dBm and the diagonal codes -1.7 dBm, because the
   union of two widened quarters is far wider than half a cycle, so only four phases of eight counted in
   ``tx_phases``. P/N of 2.2 in every stage narrowed the pulse by 5 ps at tt, and 2.15 and 2.3 alternating
   widen it by 3.8 ps at tt, which is now used. That tree loses the pulse at ss_hot and ss_cold, which is
   open. A skew cannot serve both ends, because the narrowing at ss grows much faster than linearly while a
   skew widens by a fixed share of the delay at every corner. Forming the 25% pulse in each slice from the 50%
   clocks, which pass fanout-2 stages at ss without narrowing, is the proposed fix. It changes the plan, so it
   needs a design review first.

NAND4 sizing at ss_hot
   A stronger NAND4 pull-up kept the plate high through the other quarters at ss_hot, and a weaker pull-down
   did the same. A smaller NAND2 LO input cut the stack position 3 plate pulse from 72 to 67 ps. All three were
   reverted, and the NAND4 stays marginal at ss_hot.

Integration
-----------

Supply nodes named like a parameter
   ngspice puts braces round a node whose name equals a parameter (``vdd``, ``vdda``) once a subcircuit line
   runs past about 330 characters. The array's and the top level's supplies were then left floating, and the
   first whole-circuit run drew no supply current. The supply ports were moved to the front of the port lists
   of ``gayal_quad`` and ``slice_array``.

Initial conditions with expressions
   ``.ic v(node)={vdd}`` is not evaluated and creates a node named ``{vdd}``. The divider start state is given in
   fixed volts.

LO start-up inside the first window
   In the first ``tx_phases`` run at tt the bottom plates began switching only 2.99 ns after the start, inside
   the first code's measurement window, which read -0.60 dBm and 8.3° of phase error. The benches now wait ten
   carrier cycles before the first code.

Constant pi in a parameter
   ``{2*pi*fc*lser/15}`` stopped ngspice with an undefined parameter, because ``pi`` is not known in a
   parameter expression without a compatibility mode. The benches write the number.

LO start-up inside the mismatch window
   The first ``lo_mismatch`` runs measured the last six cycles of a 3.6 ns run. The LO began only after about
   1.5 ns, some leaves had fewer pulses than the window holds, and the post reported the LO as not running.
   The run is now 5 ns long.

Divider start state against the AC-coupled converter
   With the start state split by 0.4 V, the coupling capacitors of the converter charged to an unbalanced
   operating point and took about 1.4 ns per time constant to recover. Every mismatch sample then read a
   quadrature error near 6° with the I edges about 7 ps apart. The split is now 20 mV, which still sets the
   latches, and the samples at tt spread from 1.6 to 3.8°.

Figures of a dead array
   At ss_hot and ss_cold no bottom plate switched, the VDDA power was zero or slightly negative, and the
   ``tx_phases`` post stopped on the efficiency, so no row had a figure there. A code whose array draws no VDDA
   power now prints 0% with a message, and a quarter under 5% of VDDA counts as dead in ``phases_ok``.
   ``lo_mismatch`` prints the worst possible deviation (180°) when the leaves miss pulses.

Repeated time stamps
   At eight digits a 390 ns ``lo_startup`` record repeated time stamps at ss_hot, ss_cold and ff_cold, and the
   waveform reader refused the file, so the row had no figure there. Every bench now writes twelve digits.

Sub-resolution steps in a dead LO
   Under the planted ``lo_bias`` enable fault the LO never starts, the circuit is quiet, and ngspice cut its
   step below the twelfth digit at the 45 ns and 100 ns breakpoints, so one time was printed on three or four
   rows. The reader refused the record, the ``lo_startup`` post exited without a figure at every corner, and
   the fault check of the CI run failed because no row went from pass to fail. The reader now keeps the last
   of the rows that print one time and still refuses a time that goes back; the faulty copy then prints
   ``start_ns = 103.4`` at tt (above the 100 ns limit) from ``signoff sim`` of ``lo_startup``.

Shorter code slots
   To cut the CI time, each code was given one settling and two measured cycles instead of two and three
   (commit 83deda4). In the CI of commit 8071816 (extracted array, tt) the phase error rose from 4.05 deg to
   9.13 deg, with the first code (0 deg) 7.8 deg off and the last (315 deg) 9.1 deg off, the least output power
   fell from 2.11 to 1.03 dBm and the least efficiency from 41.7% to 33.2%. The circuit was the same as in the
   earlier runs, so one settling cycle does not settle the whole circuit after a code change. The slots went
   back to two and three cycles, and that CI was stopped before it finished.

Sparse solver for the whole-circuit benches
   ngspice 45 here is built with KLU but uses its own sparse solver unless ``.options klu`` is given. The
   ``tx_phases`` run at tt on the circuit of commit 33af6f7 (extracted array) gave the same figures to the
   sixth digit with KLU as without it (2.0976 dBm, 41.6131%, 4.05962 deg, 37.9058 mW). A 3 ns cut of the
   deck that the CI of commit 1b03aaf ran at tt, both solvers run side by side, took 192 s with KLU against
   243 s without. The whole-circuit benches use it since the entry "Whole-circuit step and tolerance" below.

tx_backoff time-out at ff_cold
   In the CI of commit 33af6f7, ``tx_backoff`` at ff_cold did not finish within the 40 minutes that its
   configuration allows, while three other simulations of this work shared the machine, so AM-PM and the
   stretch row had no figure there. A separate ``signoff sim`` of the same circuit at ff_cold took 32 minutes
   and gave 3.70 deg and 22.7%. The CI of commit 1b03aaf had taken 34 minutes for the same bench. The bench
   needs a shorter run (the solver entry above, or fewer codes) before the time-out can be trusted on a busy
   machine. With the settings of the entry "Whole-circuit step and tolerance" below, ``signoff sim`` of the
   bench took 12.4 minutes at ff_cold (3.80 deg, 22.4%) and 11.7 minutes at tt (6.90 deg, 21.3%), extraction
   of the array included, while four other simulations shared the machine.

tx_phases on the schematic
   ``benches/tx_phases.sp`` saves the bottom plates of slices 0 to 3 by their flat extracted names
   (``xdut.xarray.xs0_bottom``), so ``signoff sim ... tx_phases --schematic`` stops with "no such vector"
   after the whole transient, and a first schematic run of the branch at ss_hot and tt was lost that way. The
   schematic runs in these notes used a copy of the tree with the names changed to ``xs0.bottom``, as the
   unrotated review script does. The deck itself was left as it is, because CI runs it on the extracted array.

Wire loads of the LO blocks
   The first cut carried estimated wire loads only on the tree, the array, the code lines and OUT. The divider
   outputs (5 fF), clock inputs (3 fF), converter outputs (4 fF) and pulse outputs (4 fF) now carry them too.

LO trees and pulse gates
------------------------

Trees of 50% clocks
   Each of LI, LIB, LQ and LQB drives one tree of two inversions, a root at the array centre and eight leaves,
   one per group. A 50% clock passes such stages at every corner without losing width, and only its rising
   edges matter downstream. ``benches/dev/lo_gen.sp`` gives a skew of the four trees at the leaves of 0.008
   to 0.089 ps at the crossed corners (schematic).

Converter duty at ss_cold
   With the first converter sizes the preamplifier did not settle within a half period at ss_cold, and the
   duty fell to 43%. Its current was doubled and its loads halved (49%), and a stronger amplifier stage now
   swings near both rails, which keeps the duty within 47 to 56%. The duty drops out of the pulse widths but
   sets the margin of the stop input.

Mismatch by block
   Each row below is ``lo_mismatch`` with 20 fixed-seed samples on a copy of the cells in which every device
   outside one block has ``mm_ok=0`` (schematic, on the LO of commit 49f92d6, before the converter changes).
   The converters carry most of the error, because their offset over slew reaches every slice whole.

   .. list-table::
      :header-rows: 1

      * - Block with mismatch
        - tt mean / sigma / mean + 3 sigma (deg)
        - ss_cold mean / sigma / mean + 3 sigma (deg)
      * - Divider
        - 0.42 / 0.24 / 1.12
        - 0.69 / 0.40 / 1.89
      * - Converters
        - 1.59 / 0.81 / 4.00
        - LO not running in 19 of 20 samples
      * - Trees
        - 0.59 / 0.21 / 1.22
        - 1.12 / 0.42 / 2.37
      * - Pulse gates
        - 0.43 / 0.14 / 0.86
        - 0.53 / 0.17 / 1.04

   At ss_cold the converters with mismatch alone stopped the LO in 19 samples, which led to the converter
   changes above. With every block's mismatch the sign-off run of this commit gives 3.86 deg at tt, 6.29 deg at
   ss_hot, 5.93 deg at ss_cold and 2.50 deg at ff_cold (mean plus three sigma of 20 samples). The first cut
   gave 6.1 deg at tt with a sample mean near 3.0 deg, and this one has a mean of 1.64 deg there, with the
   clock amplitude ramped. The slow corners stay open.

Overlap at the mixer inputs
   Before the pulse gates were resized for the narrowing in the drawn slice chain, the overlap of adjacent
   pulses spread over all samples from 9.3 to 19.5 ps at tt, 4.98 to 22.7 ps at ss_hot, 6.3 to 24.1 ps at
   ss_cold and 7.3 to 14.3 ps at ff_cold. The resized gates widen it on purpose (the README gives the current
   ranges), so every corner but ff_cold now leaves the 5 to 20 ps window of the plan.

Converter mismatch at ss_hot
   With the sizes of commit 4858789, ``lo_mismatch`` gave 6.05 deg at ss_hot (CI of 1b03aaf, the same circuit). The split by block was run again
   there, each row on a copy of the cells with ``mm_ok=0`` on every device outside the block (``signoff sim
   ... lo_mismatch --corner ss_hot``, 20 samples, schematic). It gave 1.16 deg for the divider, 6.58 deg for
   the converters, 2.11 deg for the trees and 1.32 deg for the pulse gates. Within a converter the preamplifier
   pair and its loads gave 1.61 deg, the amplifier stage 2.05 deg, the two buffers with their cross-coupled
   NMOS 3.87 deg (their NMOS alone 3.67 deg) and the output inverters 2.71 deg. A 10 mV source in series with
   one gate at a time (an uncommitted copy of ``lo_gen.sp`` at ss_hot) moved the LI rising edge by 1.95 ps for the buffer NMOS,
   2.3 ps for the amplifier PMOS and 1.1 ps for the output PMOS, and by under 0.5 ps for every other device.
   The LI edge comes 237 ps after the divider crossing there, and the buffer NMOS switches on the amp_a rise
   of about 7 mV/ps, so its 6.8 mV threshold sigma costs about 1.3 ps.

   Each attempt below is the ss_hot figure of the same bench on a copy with the change.

   .. list-table::
      :header-rows: 1

      * - Change to the converter or tree
        - ss_hot (deg)
      * - Buffer NMOS doubled, buffer PMOS and output NMOS halved, so that only the rising edge is fast
        - LO stops in every sample
      * - Amplifier stage and its coupling capacitors doubled
        - 9.10
      * - Output inverter driven from amp_b, buffers removed
        - 12.2
      * - Buffer NMOS at 0.26 um (4 and 6 um wide)
        - LO stops in 11 and 20 of 20 samples
      * - Buffers doubled
        - 5.02
      * - Buffers tripled
        - 5.51
      * - Buffers doubled, output inverters 1.5 times wider
        - 5.06
      * - Buffers doubled, amplifier stage 1.5 times wider
        - 5.22
      * - Buffers doubled, output inverters at 0.18 um (kept)
        - 4.97
      * - As kept, tree root at 0.18 um
        - LO stops in 17 of 20 samples
      * - As kept, tree root 1.5 times wider
        - 4.85 (5.25 at ss_cold)
      * - As kept, tree root twice and output inverters twice as wide
        - 5.15 (5.77 at ss_cold)
      * - As kept, divider input and hold pairs 1.5 times wider, at ss_cold only
        - 5.80 at ss_cold

   A longer channel could not go into the buffers or the tree root, because the pulse gates need the leaf duty
   inside a narrow window at ss_hot, and the LO stopped whenever a change moved it. Removing the cross-coupled buffers made the error worse, because they make each output edge
   depend on both sides of the amplifier stage. With the kept change the LO error is 4.97 deg at ss_hot, 5.16
   deg at ss_cold, 3.78 deg at tt and 2.51 deg at ff_cold (same bench and copies), and the converters draw 6.75
   mW at tt against 5.74 mW before (``lo_gen.sp``). The ss_cold figure still misses the limit. The split by
   block at ss_cold with the kept change gives 1.97 deg for the divider with its clock input and bias, 2.89 deg
   for the converters, 1.71 deg for the tree roots, 0.78 deg for the leaves and 1.17 deg for the pulse gates.
   What is left is spread over several shared stages, and every attempt above to take more out of the
   converters, the roots or the divider gave no gain there, so the row stays open with its best figure.

Local pulse forming
-------------------

In this design the trees carried the four 50% clocks and one ``pulse25`` beside each group of four slices
formed the quarters, so no 25% pulse passed a tree. The pulse still had to pass the slice's own chain (mixer,
two combiner levels, drivers, switch), and that chain lost it at ss_hot and ss_cold. The first attempts below
were run on the schematic with the slice check of that design (on-arc error is the mean bottom-plate arc less
the pulse width at the mixer input, with a 12 ps overlap). The pulse gates and this slice were replaced by the
quarter gate of the section "Quarters at the slice's last gate".

Slice chain, first-guess sizes
   Arcs of 49 to 90 ps at tt (mean error -51 ps), and position 3 never switched. The leading edge was slower
   than the trailing edge at every stage, for example a 1 µm pair PMOS driving a 3.2 µm NOR input. Each
   stage was balanced from its measured rise and fall delays.

Slice chain balanced at tt (attempt 1 at the slow corners)
   The error was -1.5 ps at tt and +3.2 ps at ff_cold with positions within 5.2 ps, but at ss_hot and ss_cold
   the bottom plate of a one-quarter slice peaked at 0 to 0.3 V. The pair output reached only 0.79 V and
   ``select`` never fell below 0.69 V. Scaling every stage but the switch by 1.6 times did not help, because
   each stage's own drain load dominates, and it raised the slice power to 514 µW. A dummy-stacked first
   driver made the leading edge slower still (83 to 110 ps against 37 ps) and was removed.

Four-stage driver with split stacks (attempt 2)
   The pair NMOS and NOR PMOS stacks were split into two half-width stacks with the input order swapped, and
   the driver got four stages at a stage effort of about 1.7. The positions then agree within 0.1 to 0.9 ps
   (the NOR's bottom input had cost 27 ps at tt), but at ss_hot the mixer clips 9.7 ps, the pair clips 18 ps
   and peaks at 0.95 V, and the pulse dies at the NOR.

Widening logic (attempt 3)
   Weaker trailing-edge devices in the mixer and combiner kept the pulse alive at 12 ps of overlap, with
   errors of +39, -22, +28 and +27 ps at tt, ss_hot, ss_cold and ff_cold, and lost it at 5 ps of overlap at
   both slow corners. The widening grows with the stage delay, so it cannot track the corners. The chain
   went back to equal edges at tt (+0.6 ps at tt, +5.6 ps at ff_cold, positions within 0.4 ps, 11.85 mW for
   32 slices at tt), which stayed the slice in use until the quarter gate replaced it.

Why sizing cannot close the slow corners
   ``benches/dev/slice_inverter_chain.sp`` feeds plain inverters at fanout 1.5 (about 45 ps a stage at
   ss_hot). At ss_hot 113 ps comes out at 104 ps after six stages, 106 ps at 84 ps, and 91 ps is lost after
   four. The slice has eight stages after the pulse gate, three of them stacked gates, and its logic edges
   take 56 to 62 ps at ss_hot, as long as the pulse. The slow corners need the 25% pulse formed at the last
   stage before the switch from two wide signals carried through matched paths. That change of the plan was
   reviewed, built and drawn, and is described in the next entries. It was not kept.

Quarters formed in the slice (attempt 4, not kept)
   A change of the plan was reviewed before any layout (third round in the design review), then built and
   drawn on the branch ``slice-formed-quarters`` (commit 9d6ccd9). There the phase lines carry the four 50%
   clocks, gated with EN in ``pulse25``, and each slice forms its own quarters. Two 2:1 muxes select the start
   and stop clocks of the slice's I quarter, and two more those of its Q quarter. The stop clock passes one inverter, a NAND2 forms each quarter, and
   a NAND2 merges the two, so the quarter passes three driver stages and the switch after it is formed
   instead of eight. Each run below is that branch's ``benches/dev/slice_check.sp`` (schematic, group clock gates
   on ideal 50% clocks, eight mixer inputs on each line). The arc is the bottom-plate arc of a slice on in one
   quarter at half of VDDA, the two-quarter arc that of a slice on in two adjacent quarters, and the
   overlap is the delay from a start clock rising to the stop inverter falling at the quarter gate inputs.

Quarter gate as one AOI22
   One AOI22 formed both quarters. The one-quarter arc was 139.7 ps at tt, 106.2 ps at ss_hot and 125.0 ps
   at ff_cold, so the pulse lived at ss_hot. The review found that its pull-up meets the other quarter's
   pair in a state that depends on the code class, so a diagonal arc ends a few picoseconds earlier than an
   axis arc and converter duty returns into the phase. It was replaced by a NAND2 for each quarter and a
   merging NAND2.

NAND2 quarter gates with equal edges
   With equal edges at tt the select pulse was 102.4 ps at tt, and the arc 91.5 ps. At ss_hot and ss_cold
   the select node peaked at 0.78 V and the pulse died again, because the three driver stages take about
   40 ps off a quarter at ss_hot.

Widened quarter gates
   The start stack of the quarter NAND2 and the pull-up of the merging NAND2 were made stronger than the
   devices that end the pulse. Seven sizings gave one-quarter arcs from 126 to 258 ps at tt. The sizing kept
   on the branch gave 138.5 ps at tt, 133.8 ps at ss_hot, 141.8 ps at ss_cold and 125.4 ps at ff_cold, with two-quarter
   arcs of 241.5, 270.8 and 274.2 ps at tt, ss_hot and ss_cold and 227.4 ps at ff_cold. The mixers and the
   second mux level were made smaller at the same time, because a 50% clock needs no fast edge, and a slice
   on in one quarter draws 442 µW from VDD at tt. A stronger stop inverter cut the overlap by only 3 to 6 ps,
   and at ss_hot it lost the pulse (select 125.6 ps, drive 56.9 ps), so it was not kept.

On-arc budget
   The overlap was 35.3 ps at tt, 56.5 ps at ss_hot and 23.6 ps at ff_cold, outside the plan's 5 to 20 ps, and
   the arc was 36 ps (tt) to 39 ps (ss_cold) longer than a quarter, against a budget of a quarter plus the
   overlap within 10 ps. The overlap is one inverter delay behind a slow mux edge, and each attempt to
   shorten it narrowed the ss_hot pulse towards the point where the drivers lose it. The arcs of the four
   quarters agree within 0.03 ps in the schematic.

Phase-line duty
   The quarter gate needs its stop inverter output high again before the next start edge arrives, and its start
   input still high when the quarter ends, so the one-quarter arc narrows when the line duty leaves a window
   around 54%. At ss_hot (``slice_check.sp`` with the clock duty set) the arc was 101.7 ps at a line duty of
   44.6%, 129.7 ps at 50.4%, 134.3 ps at 55.9% and 108.8 ps at 59.7%. The first group clock gate added 3.7% to
   the duty of the leaves, which put the lines at 57.2% at ss_hot and 57.3% at tt (``lo_gen.sp``). The gate was
   resized to add little, and the lines then sat at 53.8% at ss_hot, 49.2% at ss_cold and 55.4% at tt. A weaker
   start pull-up in the quarter gate moved the window down and lost the pulse at 61.9%, and a stronger stop
   inverter widened the window but gave 152 ps arcs at tt, so neither was kept.

Slice mismatch
   The branch's ``benches/dev/slice_mismatch.tcl`` runs eight slices on in quarter 1, driven by two group clock gates from
   ideal clocks, with the kit's mismatch models and ten fixed seeds at ss_cold (schematic). The arc centre of a
   slice at its switch gate has a sigma of 4.4 ps about the mean of its sample and its width a sigma of 14 ps.
   Over 32 slices that is about 2.1 deg at three sigma. The run mixes slice and group gate mismatch, and some
   of its seeds ran before the group gate was resized, so it is an estimate.

Output power at ss_hot (schematic)
   With the sizes of the branch ``tx_phases`` on the schematic gave 2.84 dBm on the axes and -0.05 dBm on the
   diagonals at ss_hot, 8 phases, 3.39 deg and 40.8%, and 4.34 and 2.13 dBm at tt. The diagonal arcs are about
   270 ps at ss_hot against 205 ps, because the overlap and the widening that keep the one-quarter pulse alive
   lengthen them too, and that costs the diagonal about 1.2 dB. Two changes were tried on the schematic at
   ss_hot. A switch 1.5 times wider with a stronger last driver stage gave -1.63 dBm at 90 deg and 13.5 deg of
   phase error, and a stronger stop inverter (a shorter overlap) lost the 90 deg code (7 phases, 14.2 deg).
   In both the quarter 4 pulse came near the point where the driver loses it, so the sizes stayed.

Slice-formed quarters on the extracted array
   The drawn slice of this attempt has a pitch of 17.42 µm, and its small mux and gate devices carry 2 to 6 fF
   of wiring each (3.1 fF on a mixer output, 2.1 fF on its middle node, 4.6 fF on a quarter gate output,
   ``signoff extract``). With the extracted array ``tx_phases`` gave 1 good phase of 8 at ss_hot (the
   one-quarter pulse died again), and at tt 8 phases, 0.59 dBm, 31.7% and 15.2 deg of phase error, with the
   180 deg code 2.5 dB below the 0 deg code and 39.2 mW. The branch's slice check with those wiring loads
   (commit 9d6ccd9) lost the
   pulse at ss_hot, and sizings that kept it gave arcs of 171 to 206 ps there, which would cost the diagonal
   codes more than a decibel. The attempt was set aside with these figures, and the circuit went back to the
   group pulse gates and the combiner slice, whose extracted array met the rows at tt and ff_cold.

Axis against diagonal phase
   The phase deviations alternate between the axis codes (+3.5 deg) and the diagonal codes (-3.3 to -3.8
   deg) in ``tx_phases`` at tt on the extracted array. The array check with ideal phase sources
   (``benches/dev/slice_array_check.sp``) shows the same split (the diagonal 52 deg from the axis instead of
   45 deg), so it comes from the array, not the LO. At an axis code all 32 slices switch together and the top
   plate follows them, while at a diagonal code 10 slices hold the top plate, so each switching slice must
   deliver about 13 fC through its switch against 2.5 fC. With a switch that is still turning on, that delays
   both edges of a diagonal arc by about 4 ps, which is 3.5 deg. A stronger last driver stage alone does not
   reduce it (attempt 1 on the tt phase error, below).

Power by block
   ``make power_split`` (schematic, tt) with the converter sizes of the entry on converter mismatch gives, at
   full code on the I axis, the lo_bias, ck_input and divider 1.93 mW, the converters 6.74 mW, the trees
   5.73 mW, the pulse gates 6.12 mW, the slice mixers and drivers 11.25 mW and the array on VDDA 4.42 mW,
   36.2 mW in all. At the diagonal full code (22, 22) it gives 32.8 mW, with 8.57 mW in the slices. The
   plan's budget is 2.5, 3.5, 5, 4, 10 and 5 mW (30 mW). The converters, pulse gates and slice drivers are
   over their shares, and the margin to the specification's 40 mW is about 3.8 mW on the schematic instead of
   10.

Crossed corners
---------------

``make crossed`` runs the shortest bench of each block once at the crossings that the operating ranges allow,
outside CI, on the schematic: ss_cold_hv (ss, 1.32 V, -40 °C, resistors and capacitors wcs), ff_hot_lv (ff,
1.08 V, 85 °C, bcs), ss_hot_bcs (ss, 1.08 V, 85 °C, bcs), ff_cold_wcs (ff, 1.32 V, -40 °C, wcs), and typical
transistors at 1.08 V and 85 and -40 °C (tt_hot_lv, tt_cold_lv). The sign-off corners stay as they are. The
LO path runs in ``lo_gen.sp`` with every mixer of its group lines enabled, and the slice check in
``slice_check.tcl`` on ideal 50% clocks into the trees. The table below is the run of commit 5676a92.

.. list-table::
   :header-rows: 1

   * - Figure (deck)
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_bcs
     - ff_cold_wcs
     - tt_hot_lv
     - tt_cold_lv
   * - Divider output frequency, GHz (``lo_gen.sp``)
     - 2.439
     - 2.439
     - 2.440
     - 2.438
     - 2.439
     - 2.439
   * - LI duty at the converter and at leaf 0, % (``lo_gen.sp``)
     - 54.5, 54.0
     - 55.5, 54.0
     - 49.2, 51.3
     - 57.1, 54.9
     - 53.8, 53.8
     - 50.5, 51.4
   * - Skew of the four trees at the leaves, ps (``lo_gen.sp``)
     - 0.035
     - 0.006
     - 0.004
     - 0.085
     - 0.014
     - 0.008
   * - Converter and tree power, mW (``lo_gen.sp``)
     - 7.76, 9.30
     - 5.81, 6.27
     - 4.82, 5.55
     - 8.77, 9.96
     - 5.14, 6.06
     - 5.01, 6.08
   * - One-quarter and two-quarter arc, ps (``slice_check.tcl``)
     - 110.2, 214.9
     - 101.1, 207.2
     - 147.4, 254.9
     - 103.7, 207.1
     - 107.6, 217.0
     - 111.6, 220.1
   * - Closing-edge difference of the two on one LQB, ps (``slice_check.tcl``)
     - -1.7
     - -3.5
     - -4.9
     - -0.5
     - -7.1
     - -6.2
   * - Phase split of the four classes, deg (``slice_check.tcl``)
     - 0.75
     - 1.14
     - 1.07
     - 0.41
     - 1.92
     - 1.74
   * - Plate peak of a one-quarter slice, V (``slice_check.tcl``)
     - 1.376
     - 1.114
     - 1.115
     - 1.371
     - 1.095
     - 1.122

The LO path runs and the quarter reaches the switch at every crossing. Typical transistors at 1.08 V, which
the pulse-gate slice failed on the drawn array, are held in CI by the row ``array_efficiency_tt_low_supply``
of the drawn array alone. The whole circuit was run there with ``signoff sim ... tx_phases --corner tt --at
vdd=1.08 --at vdda=1.08 --at temp=85,-40`` (extracted array, README results). Slow transistors at 1.32 V
(ss_cold_hv) behave like tt, so the slow-corner failures of the sign-off corners come from the 1.08 V supply.

Drawn array
-----------

Short at the pair-output jog
   A stacked via left a Metal1 pad where only a Metal2 to Metal3 via was needed, and the pad touched a driver's
   VSS tie. The kit's DRC deck reported 66 M1.b errors and LVS was never reached. The jog now uses a via2 pad
   alone.

Well edge at the array ends
   The n-tap rails reached the NWell edge at both ends of the row (18 NW.e errors). The wells now extend 0.5 µm
   past the ends in the top cell.

Stale cells on a rerun
   Magic's ``load`` brought back a cell from an earlier run, so the new devices were placed wrongly and the
   script's placement check stopped it. The script deletes its own .mag files first, and ``make layout``
   starts from an empty folder.

Dummy top plate left open
   LVS counted 34 capacitors against 32, because a 0.42 µm via5 box makes no TopVia1 cut in Magic. A 0.7 µm
   box ties the dummy's top plate to VSS, and the tied dummies are then dropped as shorted.

Minimum Metal1 area on narrow fingers
   The 0.42 µm NOR NMOS fingers leave 0.28 µm drain strips, and their via pads broke M1.d twice. The pads are
   0.35 µm wide.

Finger width in the device generator
   ``magic::gencell ... w 5.0 nf 2`` draws two fingers of 5 µm each, so w is the width of one finger, not the
   total. The script passes the total width over the finger count.

Phase line pitch
   At a 0.41 µm track pitch a phase line carried 20.9 fF, at 0.61 µm it carries 13.8 fF, of which 7.6 fF is to
   its grounded shields (``signoff extract``, extracted). The four lines of a group agree within 1%.

Wiring against the estimates
   The extracted wiring of a slice is several times the first estimates: 3.2 fF on a mixer output against
   0.5 fF, 2.5 fF on ``select`` against 0.7 fF, 4.2 fF on ``drive`` against 2 fF and 5.8 fF on the bottom
   plate against 3 fF. At OUT the spine adds 20.9 fF of shunt capacitance. Small layout changes moved the tt
   on-arc by about 5 ps, so the slice is sized against the extracted loads.

Redraw for the split stacks and the four-stage driver
   The two-finger mixer devices did not fit the 8.4 µm pitch in one row, so the code devices moved to the
   lower rows and the phase devices to the upper rows. The first redraw broke M1.e and M1.b 352 times (the
   middle-node bars sat 0.18 µm from the VDD rails, against 0.22 µm for runs over 1 µm) and left same-net
   notches of 0.155 to 0.17 µm at via pads, fixed by 0.25 µm spacing and matched line and via widths. After the
   phase stubs moved, the last tap of each group left a 0.01 µm endcap (M3.c1), so the group lines end 0.1 µm
   short of the boundary. Each mixer output first ran 0.31 µm from its own phase stub (0.8 fF) and the NOR
   input ran under its output bar (0.97 fF to ``select``); at 0.6 µm the mixer output carries 3.2 fF instead
   of 3.7 fF. The last phase line of group 7 carried 14.9 fF against 15.4 fF until a grounded line in the
   right dummy gave it the same neighbour as every other stub.

Planted layout fault after a redraw
   The planted open phase tap is a patch of the layout script, so it stopped applying once the script was
   redrawn, and the fault check failed. The patch was renewed with each redraw.

Extracted array at the slow corners
   On the extracted array at ss_hot the mixer's low pulse is 99 ps wide and the pair output peaks at 0.70 V,
   one stage earlier than on the schematic (pair output 1.03 V, ``drive1`` peak 0.57 V), because the drawn
   wiring adds 2 to 3 fF on every inner node of the slice. ``array_alone`` gives 0% at ss_hot and ss_cold,
   42.2% at tt and 42.3% at ff_cold (extracted, ``signoff run signoff/slice_array.toml``).

Final slice on the extracted array at tt
   In the fresh-clone CI run of 6e350ea the four-stage slice gave an on-arc of 82.9 ps (spread 11.5 ps) at tt
   on the extracted array, against +0.6 ps of error on the schematic, because the drawn wiring adds 2 to 3 fF on
   every inner node. The axis codes then fall 1.27 dB below the diagonal ones, the output power is 0.96 dBm and
   the phase error 6.97 deg, which misses its limit. The two-stage slice gave 3.77 deg at tt on its own drawn
   array. The slice had to be sized against the extracted loads, or the pulse formed at the switch driver as
   the section on local pulse forming proposes.

Stronger last driver stage (attempt 1 on the tt phase error)
   ``benches/dev/slice_array_check.sp`` (schematic array with estimated wiring, ideal phase drivers, tt) puts
   the diagonal code (22, 22) 38.2° from the axis code (32, 0), against 45°. With the last driver stage 1.5
   times wider it is 37.6°, so faster switch-gate edges alone do not close the split, and the stage stays as it
   was.

Wider quarter pulses (attempt 2 on the tt phase error)
   The pulse gate ends its pulse through an inverter of the next clock, so the width of its pull-down sets how
   long the pulse lasts. In the slice transient of the model parameters (trees, pulse gates and the extracted
   array, all 32 slices on in quarter 1, tt) the bottom-plate on-arc was 84.8, 119.2, 144.1 and 176.5 ps for
   2.8, 1.6, 1.0 and 0.6 µm. At 1.9 µm ``tx_phases`` at tt (extracted array, ``signoff sim``) gave an on-arc of
   109.5 ps with 3.6 ps of spread between the positions, the axis 0.82 dB above the diagonal, 2.11 dBm, 41.7%,
   36.9 mW and 4.05° of phase error, which meets its limit. The pull-down is now 1.9 µm. The overlap at the
   mixer inputs is then 19.2 to 30.3 ps at tt (``lo_mismatch``, 20 samples, 3.89° of quadrature error), wider
   than the plan's 5 to 20 ps, because the slice chain narrows the pulse on the drawn array.
   The plan asks for that window in order to set the bottom-plate on-arc, which is now 7 ps above a quarter
   period at tt. At ss_hot the wider pulse does not revive the array: in the slice transient no bottom plate
   leaves ground.

Redraw for the slice-formed quarters (branch ``slice-formed-quarters``, not in use)
   That slice has about 80 devices against 38, and the pitch grew from 8.4 µm to 17.42 µm (array 595.3 by
   40.8 µm, ``signoff run signoff/slice_array.toml``). The I half of a slice (two muxes, the stop inverter and
   the quarter gate) is drawn once as its own cell and placed again mirrored for Q, with the merge gate on the
   centre line and the driver, switch and capacitor below. Each group's lines run on Metal3 in the order PH1 to
   PH4 between grounded shields, and carry 27.4 to 27.5 fF each (``signoff extract``). Fingers under 0.3 µm
   are drawn by the generator as dogbones on a 0.57 µm pitch with their pads further out, which caused 128
   Metal1 width errors until the script placed them by the generator's own margins. Row heights off the 5 nm
   grid left NWell notches. With the smaller pair NMOS the via pad of the pair output sat 0.20 µm from the gate
   bar (128 M2.b errors), and the via moved up. The generator rounds a finger to 10 nm, which failed LVS in a
   trial, so the script now checks the grid and draws an off-grid device as two diffusions. The spine at OUT
   carries 43.8 fF to VSS and 5.0 fF to VDDA, against 20.9 fF at the old pitch.

Quarters at the slice's last gate
---------------------------------

On the drawn array of the pulse-gate design the typical part at 1.08 V lost the one-quarter pulse too: with
``array_alone`` at tt, 1.08 V, 85 and -40 degC the axis code gave -127 and -134 dBm and 0% (``signoff sim
signoff/slice_array.toml array_alone --corner tt --at vdd=1.08 --at vdda=1.08 --at temp=85,-40``, extracted),
because each stage of the slice chain narrowed the pulse until ``select`` no longer reached a full low. The
row ``array_efficiency_tt_low_supply`` of ``signoff/slice_array.toml`` now holds that case. The slice was
redesigned as the plan's section on quarters from two half-period selects describes: a static decode, an I
and a Q select path of 50% clocks, and a NAND2 that forms the quarter and drives the switch. The entries
below were run on the schematic with the development benches unless they say otherwise. "Split" is the
largest phase deviation of four code classes on one group after the common offset is removed
(``benches/dev/slice_check.tcl``, or its forerunner with the real LO path in place of ideal clocks).

Selects at ss_cold with the first sizes
   With mixer clock devices of 0.6 and 1.2 um, a 2 and 4 um select gate driving the quarter gate directly
   and 2.5 and 4 um tree leaves, no select toggled at ss_cold. The leaves swung only 0.04 to 0.80 V into
   the four mixers of their group, a mixer output fell only to 0.31 V and the select gate rose to 0.56 V.
   The selects got a two-inverter driver each and the leaves a P to N ratio of 2.

Converter duty at the group lines
   A quarter now closes on a falling edge, so the select duty sets the width of every one-quarter arc. The
   converters give 54.7% at tt and 46.9% at ss_cold (``lo_gen.sp``), and the first leaves turned that into
   42.2% at ss_cold and 55.2% at ff_cold on the group lines. An inverter from each trunk's complement, a
   quarter of the root's strength, pulls the crossings of the two complementary trunks together. With it
   the lines run at 54.0, 53.8, 49.2 and 54.3% at tt, ss_hot, ss_cold and ff_cold (``lo_gen.sp`` with
   every mixer enabled).

Closing-edge memory (design review finding 27)
   A one-quarter arc ends while the quarter gate, the switch and the kicked select are still settling from
   its start, so it closed 1.3 to 20 ps earlier than a two-quarter arc on the same LQB, depending on the
   sizes and the corner. With 0.6 and 1.5 um NMOS in the select drivers the whole circuit gave 5.54 and
   6.36 deg of phase error at tt, 1.08 V, 85 and -40 degC (``tx_phases`` on the schematic). Select drivers of
   twice that strength brought it to 4.32 and 4.66 deg, and the split at those corners from about 3 to about
   1 deg, for 4.6 mW more at tt.

Array phase against the code
   A development deck of the 32 switches and unit capacitors alone, gates driven by ideal pulses, puts the
   diagonal full code 41.4 to 42.2 deg from the axis code instead of 45 deg for every switch from 2/7 to
   5/13.5 um with 40 ps gate edges, 42.7 deg with 10 ps edges and 40.0 deg with 60 ps (tt, not committed). A
   switching slice moves more charge through its switch when fewer slices switch with it, and it does so
   during the gate ramp, so the diagonal arcs come out late. It adds to the memory above in the same
   direction, which is why ``tx_phases`` shows the axis codes above and the diagonal codes below the mean.

Switch and quarter-gate pull-up
   A 3/7 um switch gave 47.6% at tt against 41.4% for the 5/13.5 um switch of the pulse-gate design, because
   its drains waste less charge, but its slow plate fall widened the two-quarter arcs to 257 ps at tt,
   1.08 V, 85 degC, so the diagonal codes gave 0.15 dBm there. A 2.5/6 um switch lost 0.3 dB more. A 5 um
   NMOS with 6 um quarter-gate pull-ups closes the arcs faster: 0.95 and 1.17 dBm and 3.60 and 3.73 deg at
   tt, 1.08 V, 85 and -40 degC, and 2.14 dBm, 2.67 deg and 37.4 mW at tt, with 2.5 and 5 um leaves and a
   2 and 4 um trunk inverter.

AM-PM at tt (five recorded attempts, not met)
   AM-PM from full code to 12 dB back-off is 10.5 deg at tt on the schematic and 9.85 deg on the extracted
   array, against 8 deg and 6.9 deg for the pulse-gate design. At code 8 on the I axis the plate rises
   12.8 ps and falls 15.3 ps later than at code 32, because each of the 8 switching slices moves three
   quarters of a unit's charge against the 24 held ones during the gate ramp. The ideal-pulse deck above
   gives 8.5 deg for a 5/7 um switch with 40 ps gate edges, 7.15 deg for 5/10 um, 6.3 deg for 5/13.5 um,
   7.1 deg for 5/7 um with 20 ps edges and 10.5 deg with 60 ps, so only a larger switch or a faster gate
   lowers it. Attempts on the whole circuit at tt (schematic; AM-PM, supply power, then the phase error at
   tt, 1.08 V, 85 and -40 degC where it was run):

   .. list-table::
      :header-rows: 1

      * - Switch, quarter gate, last select driver (um)
        - AM-PM (deg)
        - Supply (mW)
        - Phase error at 1.08 V (deg)
      * - 5/7, 3/6, 3/7 (kept)
        - 10.5
        - 37.4
        - 3.60, 3.73
      * - 5/10, 3/6, 3/7
        - 9.18
        - not run
        - not run
      * - 5/10, 3/6, 1.5/3.5
        - 9.85
        - 34.2
        - not run
      * - 5/12, 3.5/6.5, 2.2/5
        - 8.80
        - 37.7
        - 4.22, 4.84
      * - 5/14, 3.5/7, 1.8/4.2
        - 8.50
        - 37.6
        - 4.84, 5.91
      * - 5/16, 4/7.5, 2.2/5
        - 7.92
        - 39.9
        - not run

   The extracted array adds about 1.6 mW and removes about 0.6 deg of AM-PM against the schematic. A switch
   large enough for 8 deg needs select drivers as strong as the kept ones to hold the phase error at 1.08 V
   under 5 deg, and together they exceed the 40 mW of supply power at tt. Raising the leaf duty to widen
   the one-quarter arcs instead of strengthening the drivers gave 4.07 and 4.91 deg with the 5/14 um switch
   at 38.3 mW. Sizing alone cannot meet both limits, so the row stays open at tt with its best figure and the
   next step is a changed, reviewed design of the switch drive.

Tapered switch driver after the quarter gate (eight recorded attempts, not adopted)
   The changed switch drive puts a two-inverter tapered driver between a small quarter gate and a larger
   switch, so that the quarter gate and the select drivers of both paths no longer carry the switch load
   themselves. The quarter then crosses the NAND2, two inverters and the switch. The decode, mixers, trees,
   converters and array capacitors stayed as they are. Each attempt was run with ``signoff sim
   signoff/gayal_quad.toml`` and ``--schematic`` on a copy of the project with only the slice changed:
   ``tx_backoff`` at tt, ``tx_phases`` at tt, and ``tx_phases`` at tt, 1.08 V, 85 and -40 degC. Sizes are
   NMOS/PMOS in um, the quarter gate's NMOS being each device of its split stacks.

   .. list-table::
      :header-rows: 1

      * - Quarter gate, driver inverters, switch, select driver stages
        - AM-PM (deg)
        - Supply (mW)
        - Phase error at tt, and at 1.08 V, 85 and -40 degC (deg)
        - One- and two-quarter arcs at tt (ps)
      * - 1/2, 1.5/3.5 and 5/10, 5/12, 0.6/1.2 and 1.2/2.8
        - 7.53
        - 36.7
        - 2.88, 7.46, 10.34
        - 124, 238
      * - 1.5/2.5, 2.5/6 and 5/10, 5/12, as above
        - 6.95
        - 39.3
        - 2.22, 4.87, 6.73
        - 139, 250
      * - 2/2.5, 2/5 and 4/9, 5/10, as above
        - 7.73
        - 38.7
        - 2.01, 3.85, 5.10
        - 150, 259
      * - as above, select driver stages 0.8/1.6 and 1.5/3.5
        - 7.73
        - 39.8
        - 1.92, 3.32, 4.28
        - 149, 258
      * - as above, select driver stages 0.6/1.2 and 1.5/3.5
        - 7.72
        - 39.4
        - 1.94, 3.57, 4.71
        - 149, 258
      * - 2/3.5, 2.5/4.5 and 3.5/10, 5/10, 0.6/1.2 and 1.2/2.8
        - 7.66
        - 38.2
        - 2.39, 4.56, 6.16
        - 115, 225
      * - as above, select driver stages 0.8/1.6 and 1.5/3.5
        - 7.65
        - 39.3
        - 2.25, 3.86, 5.22
        - 114, 223
      * - 2/3.5, 3/6 and 3.5/10, 5/10, 0.6/1.2 and 1.5/3.5
        - 7.53
        - 39.7
        - 2.23, 4.08, 5.61
        - 119, 229

   Every attempt meets 8 deg at tt on the schematic, and the larger switch no longer loads the select
   paths. The phase error at tt, 1.08 V, -40 degC is what fails. There the axis codes lead and the diagonal
   codes lag by 3 to 4 deg each, and the four axis codes spread by another 3.5 deg among themselves. In a
   slice transient with ideal 50% clocks at that corner (a copy of ``benches/dev/slice_check.sp`` with the
   inner nodes recorded, not committed), the one-quarter arc of the second-to-last attempt closed 5.4 ps
   earlier through the quarter gate and the driver than a two-quarter arc on the same LQB, and its Q select
   fell 5.1 ps earlier from a level 60 mV lower, which the quarter gate's turn-on had left on it. With the first
   sizes the driver's inner node reached only 0.89 V of 1.08 V within the one-quarter arc. Wider arcs, from a
   slower closing edge of each stage, and stronger select drivers leave more time to settle and lower the
   error, but they cost VDDA power on the axis codes and select power. The best phase error at 1.08 V,
   3.32 and 4.28 deg, came with 39.8 mW on the schematic, and the extracted array adds about 1.6 mW and
   about 0.9 deg at 1.08 V (kept circuit: 3.60 and 3.73 deg on the schematic, 4.54 and 4.55 deg extracted).
   The design review of the change (finding 35), with decks of 1 to 8 slices, 2.5 fF of wiring on every
   inner node and the LO modelled as two inverters (not committed), found the new chain closer to losing the
   one-quarter pulse. At tt, 1.08 V, -40 degC a select overlap of 91.9 ps left the plate of the sixth attempt
   at 0.47 V, where the kept slice still gave a 59.8 ps arc from 75.4 ps of overlap, because the edges that
   open the quarter (the quarter gate's NMOS stacks and the first inverter's PMOS) are the slower ones. In the
   whole circuit every attempt kept all eight phases at that corner. Its overlap margin there was not
   measured.
   No attempt holds both the supply limit and the phase error at 1.08 V once drawn, so the kept slice stays,
   AM-PM stays open at tt with its best figure of 9.85 deg, and this approach is not tuned further. A next
   design would have to lower the closing-edge memory of the one-quarter arc without adding stages or select
   power.

One-quarter arcs on the first drawing
   The first drawn array gave one-quarter arcs of 112.5 to 119.7 ps over the four axis codes at tt while the
   two-quarter arcs agreed within 0.7 ps (``tx_phases``, extracted). The LI and LQB mixer outputs carried
   4.16 fF and the LIB and LQ outputs 3.96 fF, with 1.28 fF between the LIB and LQ outputs, so each
   one-quarter arc, which opens on one of these paths and closes on another, took the difference. The
   mixers were redrawn until the four outputs carry 4.00 to 4.02 fF (``signoff extract``).

Slow corners on the extracted array
   With the first drawing, ss_hot gave 8 phases, -0.19 dBm, 41.4% and 10.1 deg and ss_cold 7 phases,
   -3.48 dBm, 31.9% and 11.1 deg (``signoff sim ... tx_phases``). With the mixers redrawn, ss_cold gives
   8 phases and 35.8%, but -2.62 dBm and 12.1 deg, and ss_hot -0.11 dBm and 11.5 deg (``signoff run`` of
   commit 5676a92). The selects stretch to 60% and more at ss_hot, where the PMOS of every stage is weakest, so
   the two-quarter arcs reach 260 ps and the diagonal codes lose output. At ss_cold the converters and the
   selects fall below 50%, so the one-quarter arcs narrow to 82 ps and the axis codes lose output. Over the 20
   mismatch samples the selects of single slices span 45 to 100% duty at ss_hot and 14 to 73% at ss_cold
   (``lo_mismatch``), so the LO-path error is 17.8 and 16.9 deg there, and in 2 samples at ss_hot one select
   of one slice never toggles. The entry below tries wider select gates, mixers and first driver inverters.

Duty gain of the select path at the slow corners (four recorded attempts, not adopted)
   In the whole circuit at ss_cold the converters give 46.9% and the leaves 49.4 to 49.9%, yet the
   one-quarter plate arcs are only 76 to 79 ps on the 0 deg code (``signoff sim ... tx_phases --corner
   ss_cold`` on a copy that also records the converter outputs and leaves, extracted array). With ideal 50%
   clocks at the tree roots the leaves run at 53.9% and the same select reaches 68.7% (``slice_check.sp``,
   schematic). The select path turns a small duty error at its leaf into a large one. At ss_cold the leaf
   and the select path take 42 to 84 ps for a 20 to 80% edge against 31 to 55 ps at tt, the select gate
   output never falls below 0.10 V and the first driver output never rises above 0.93 V, so each of them
   shortens a low pulse and widens a high one. From 47% to 53% at the tree roots the select moves from 58.5%
   to 88.7%, and at 53% the plate of slice 0 stays high, as in the two mismatch samples at ss_hot in which a
   select never toggles. The attempts below widen the slow stages of both select paths. Select duty is that of ``a`` in slice 0 of ``benches/dev/slice_check.sp``
   (schematic, ideal clocks at the tree roots, the root duty set with ``duty=``), and the slice power is 32
   times that of its one-quarter slice at tt. The mixers' wider clock inputs also load the tree leaves, which
   that figure leaves out. The kept slice and two sizings were run through ``tx_phases`` at ss_hot and ss_cold
   with ``signoff sim ... --schematic``, the sizings also at tt, each on a copy with only the slice changed.
   The kept slice's supply at tt comes from the earlier schematic run named in its row.

   .. list-table::
      :header-rows: 1

      * - Slice change (NMOS and PMOS widths in um)
        - Select duty at 50% roots, tt, ss_hot, ss_cold (%)
        - Select duty at ss_cold, 47% and 53% roots (%)
        - Slice power at tt (mW)
        - ``tx_phases`` at ss_hot and ss_cold (dBm, deg), and supply at tt (mW), schematic
      * - kept slice: select gate 0.4 and 0.8, mixer clock devices 0.6 and 1.2
        - 52.4, 64.4, 68.7
        - 58.5, 88.7 (plate stays high)
        - 21.3
        - 0.25, 6.33 and -0.36, 8.29; 37.4 (entry on the switch and quarter-gate pull-up)
      * - select gate 0.6 and 1.2
        - 52.3, 60.9, 63.6
        - 56.0, 76.5
        - 22.1
        - 0.54, 6.03 and -0.47, 7.36; 38.2
      * - select gate 0.8 and 1.6
        - 52.1, 61.2, 64.1
        - 55.3, 83.0 (no whole plate arc)
        - 22.8
        - not run
      * - select gate 0.8 and 1.6, mixers twice as wide
        - 52.5, 58.9, 60.1
        - 54.3, 68.6
        - 23.3
        - 0.59, 7.82 and -1.16, 10.1; 40.7
      * - as above, first driver inverter 2.4 and 4.8
        - 52.0, 60.2, 62.6
        - 54.6, 77.3
        - 25.8
        - not run

   Only the wider mixers lower the duty gain at ss_cold, from over 5 to about 2.4 per point of root duty,
   and they take the supply at tt to 40.7 mW on the schematic, over the specification's 40 mW before the
   drawn array's 1.6 mW. A larger first driver loads the select gate and gives back what it gains. With a
   smaller select duty the one-quarter arcs at ss_cold narrow further, so the axis codes lose output there
   (-1.16 dBm against -0.36 dBm on the schematic), while the two-quarter arcs at ss_hot shorten and the
   diagonal codes gain. No sizing meets the output power and the phase error at both slow corners, and the
   best phase error, 6.03 and 7.36 deg, still misses 5 deg on the schematic, so none was adopted and sizing
   of this select path is not tried further. The one-quarter pulse at the slow corners lives on the
   stretched duty of the selects, so a next design needs a select path whose edges settle well within a
   half period at ss_cold at the same power, for example fewer stages between the tree leaf and the
   quarter gate.

Code combinations that sign and magnitude cannot give
   The plan drives both selects low for such a combination. The decode drives one of them low instead,
   which holds the plate low just as well, joins no two clocks, and needs no extra gate:
   ``benches/dev/slice_decode.tcl`` at tt gives the plan's selects for every legal set and a low plate
   for the seven others and for EN low.

Power by block
   ``make power_split`` (schematic, tt, full code on the I axis) gives the lo_bias, ck_input and divider
   1.93 mW, the converters 6.74 mW, the trees 5.65 mW, the slices 19.46 mW and the array on VDDA 3.66 mW,
   37.4 mW in all. The plan budgeted 3, 8, 5.5, 14 and 4.5 mW. The slices draw 608 uW each, because on an
   axis code both select paths of every slice switch into a quarter gate that must settle within a quarter.

Model, decoder and EVM
----------------------

Sign of the array transfer admittance
   The first parameter run stopped with "the array does not look capacitive from VDDA", because the AC
   current of the source that holds OUT at ground was negated like that of a driving source. The current
   that the array delivers into OUT flows through that source from its positive node, so only the runs that
   drive OUT negate it. The array then gave 6.36 Ω through the PMOS switches, 4.08 Ω through the NMOS
   switches, 970 fF in series and 23 fF of shunt at OUT at tt (extracted array).

Narrow on-arc in the model
   With the 2.8 µm pulse-gate pull-down the slice transient of the drawn array gave an 84.8 ps on-arc at tt,
   17.7 ps short of a quarter period, so the closing edge of every quarter came early. A slice that is on in
   two adjacent quarters stays on through the handover, so the model takes the intersection of the two
   quarter codes, not their union, for that time. With the 1.9 µm pull-down the on-arc is 116.7 ps and the
   closing edge comes late.

Model 0.6 dB below the transistors at back-off
   The first parameter runs took the on-arc with all 32 slices on in quarter 1. Against the whole circuit at
   tt (2.8 µm pull-down, 84.8 ps on-arc) the model read 0.25, 0.40, 0.35, 0.60 and 0.43 dB low at codes 32,
   22, 16, 11 and 8, so ``model_agreement`` missed its 0.5 dB. A slice switching with few others sees a
   lighter top plate, and the on-arc of four slices, one at each combiner position, is 89.3 ps (77.4 to
   97.6 ps by position). The transient now runs those four slices, as the plan's one-slice transient asks,
   and the edge-count check takes four whole edges a slice instead of six, because the first run of four
   slices found 21 edges against 24. With the 1.9 µm pull-down the row reads 0.22 dB at tt.

On-arc from ideal clocks
   With the quarter gate, a quarter closes on a falling select edge, so the converter duty sets the width of
   every one-quarter arc. The slice transient of the model parameters drove the trees from ideal 50% clocks
   and gave on-arcs of 111.6 ps at tt and 103.6 ps at ff_cold, against 116.2 and 115.9 ps in the whole
   circuit, and ``model_agreement`` read 0.60 and 0.92 dB, the model low at every code (``signoff run`` of
   commit 5676a92, extracted array). The transient now runs the bias, clock input, divider and converters
   into the trees and measures the last four of fourteen periods, and the row reads 0.11 dB at tt, 0.37 dB at
   ss_hot, 0.91 dB at ss_cold and 0.07 dB at ff_cold (``signoff sim``, commit 9e6a94d). At ss_cold the few
   slices that switch at back-off lose more of their narrow arcs than the four slices of the transient, so
   the row stays open there.

Flow log reader
   The first ``decoder_flow`` run stopped with no figure, because of a fault in the reader of the flow's logs.
   After the fix the next two runs gave the same slack and violation figures, and ``tests/decoder.test``
   holds reports that lack each section the reader needs.

Model fault against a row open at the slow corners
   In the CI run of b23d83a the planted code-word offset moved ``pout_error_db`` from 0.22 to 5.80 dB at tt,
   but the fault check failed, because ``model_agreement`` gave no figure at ss_hot and ss_cold even without
   the fault (the model had no on-arc there), and a row that already fails can catch nothing. With the quarter
   gate the model has parameters at every corner, but the row still misses at ss_cold, so the fault stays in
   ``signoff/pending``.

Negative integers in Icarus real functions
   While the model part of ``decoder_bench`` was written, Icarus 13 passed a negative ``int`` returned by a
   function to ``$atan2`` and ``$hypot`` as unsigned (-4 arrived as 4294967292), which spoils the expected
   phase and amplitude of every code with negative I or Q. The bench casts such values to ``real`` first.

EVM at the chip instants
   At every chip instant one rail of the half-sine stream is at its peak and the other at zero, so the code
   is exactly (±32, 0) or (0, ±32) and is held for a whole 64 MHz sample, long after the output network has
   settled. A linear model therefore meets the stream exactly there, and ``evm`` prints the floor of -200 dB
   that stands for a perfect fit. The row checks the carrier, the sign and the axis order of the decoder and
   model chain, in which a swapped or negated rail or a carrier 50 ppm off gives an EVM above -25 dB.

Run time
--------

CI over its time limit
   The CI of commit 4917ebc (the circuit of 33af6f7) did not finish within the 7200 s that CI is given, and a
   fresh-clone CI of 33af6f7 on this machine had taken 7196 s: 4156 s for the gayal_quad spec group, 2144 s
   for its faults and 789 s for slice_array. Each whole-circuit transient took 17 to 36 minutes (``tx_phases``
   1035 to 2143 s, ``tx_backoff`` over 2400 s at ff_cold), the ``evm`` bench spent 570 s of its 908 s at tt in
   Icarus, and the planted model fault reran ``model_agreement`` at all four corners. The cause was the
   transient settings, not the record length: with reltol 1e-4 and a 4 ps step ceiling the ceiling set
   nearly every step (6090 points in the 20.6 ns of ``tx_phases``).

Whole-circuit step and tolerance
   ``tx_phases`` at tt on the circuit of 33af6f7 (extracted array, ``signoff sim``, five variants side by
   side on this machine, not CI) gave:

   .. list-table::
      :header-rows: 1

      * - Solver, reltol, step ceiling
        - Points
        - Minutes
        - dBm
        - %
        - deg
        - mW
        - On-arc (ps)
      * - SPARSE, 1e-4, 4 ps
        - 6090
        - 28.0
        - 2.0976
        - 41.613
        - 4.060
        - 37.906
        - 109.7
      * - KLU, 1e-4, 4 ps
        - 6090
        - 22.2
        - 2.0976
        - 41.613
        - 4.060
        - 37.906
        - 109.7
      * - KLU, 1e-3, 4 ps
        - 5201
        - 14.8
        - 2.0903
        - 41.607
        - 4.027
        - 37.937
        - 110.0
      * - KLU, 1e-3, 6 ps
        - 3493
        - 9.2
        - 2.0745
        - 41.443
        - 3.962
        - 37.993
        - 110.5
      * - KLU, 1e-3, 10 ps
        - 2376
        - 10.5
        - 2.0574
        - 41.186
        - 4.126
        - 38.071
        - 111.0

   With 10 ps, ``model_agreement`` at tt read 0.31 dB against 0.23 dB in the CI of 33af6f7, and
   ``tx_backoff`` at ff_cold took 11.3 minutes and gave 3.94 deg of AM-PM against 3.70 deg. The
   whole-circuit decks (``tx_phases``, ``tx_backoff``, ``model_agreement``) now run KLU at reltol 1e-3 with
   a 6 ps ceiling, which keeps every figure within 0.03 dB, 0.2%, 0.1 deg, 0.1 mW and 0.8 ps of the old
   setting at a third of its time. The slice transient that gives the model its on-arc and edge time keeps
   reltol 1e-4 and 4 ps and gains KLU (the same parameters to the tenth digit at tt). With the new
   settings, ``model_agreement`` at tt read 0.263 dB (11.2 minutes) and ``tx_backoff`` 6.90 deg of AM-PM at
   tt and 3.80 deg at ff_cold (``signoff sim``, extracted array).

Model compiled for the EVM stream
   The 256-chip stream is 20.0 million model steps. Icarus took 570 s for it in the CI of 33af6f7 at tt.
   Compiled by Verilator (26 s to build) it took 28 s and wrote the same record byte for byte from the codes
   and parameters of that run, so ``evm`` now builds the decoder and model with Verilator. Verilator's
   ``$sscanf`` returns -1 where Icarus returns 1 when the text ends before a ``%s``, so the model's plusarg
   reader first stopped at "+vdda=1.2 is not a number"; it now scans the text with a sentinel appended, which
   both simulators count alike, and still refuses a garbled number. ``evm`` at tt took 5.3 minutes in all
   (``signoff sim``), against 908 s in that CI.

CI with the new settings
   The fresh-clone CI of commit df0d7bb (``HOME`` empty) took 3914 s against 7196 s: 1885 s for the gayal_quad
   spec group, 1127 s for its faults and 804 s for slice_array, with every figure of ``tx_phases``,
   ``tx_backoff`` and ``model_agreement`` at tt as in the ``signoff sim`` runs above. At tt ``tx_phases`` took
   570 s, ``tx_backoff`` 665 s, ``model_agreement`` 669 s (its slice and array runs included), ``evm`` 313 s,
   ``lo_startup`` 330 s, ``lo_mismatch`` about 25 s a sample, ``decoder_flow`` 198 s and ``decoder_bench`` 13
   s of wall time with eight runs sharing the machine (times of the run folders). The longest runs left were
   ``array_alone`` at ss_cold (792 s for two 2.46 ns transients of a dead array, against 301 s at tt) and
   ``lo_startup`` (330 s at tt, 602 s at ff_cold, and the planted LO fault reruns it at every corner). The CI
   aim of 30 minutes is not met.

Array bench and LO benches
   ``array_alone`` with KLU, reltol 1e-3 and a 6 ps ceiling took 170 s at tt and 162 s at ss_cold (``signoff
   sim``, five other runs sharing the machine) and gave 42.15% against 42.20% at tt (axis 46.36% against
   45.86%, 2.75 against 2.71 dBm), so it now runs that way. At the four corners (commit 5c05143) it gave
   42.15% at tt, 0 at ss_hot and ss_cold (no output, as before) and 42.10% at ff_cold against 42.34%.
   ``lo_mismatch`` with KLU gave the same figures to the printed digit in every sample at tt (3.7779 deg,
   overlap 21.38 to 28.94 ps in sample 1) at about 24 s a sample. ``lo_startup`` with a 20 ps
   ceiling in place of 10 ps ran slower (about 9 minutes at tt against 5.5) and moved the tt lock from 14.12
   to 14.53 ns, so it keeps 10 ps; under the planted LO fault it still printed 103.4 ns at tt.

KLU in the LO mismatch bench
   In the fresh-clone CI of commit 72197c3, ``lo_mismatch`` with KLU found no operating point for sample 17 at
   ss_cold: gmin and source stepping failed with a singular matrix at the internal node of the bias resistor
   (``xbias.xr1``), so the row had no figure there, where the same sample had solved with ngspice's own solver
   in the CI of df0d7bb. KLU was taken out of that bench again. It stays in the whole-circuit decks, the slice
   transient and ``array_alone``, which solved at every corner in both CI runs. That CI took 3370 s in all:
   1845 s for the gayal_quad spec group, 1257 s for its faults and 156 s for the slice_array spec group (792 s
   before, ``array_alone`` now with KLU, reltol 1e-3 and 6 ps). The CI of commit 7eb00f3, with
   ``lo_mismatch`` back on ngspice's own solver, took 3543 s (spec 2049 s, faults 1188 s, slice_array spec
   205 s), and every figure of the earlier CI came back to the printed digit, 5.16 deg at ss_cold among them.

CI time of the quarter-gate circuit
   The quarter-gate slice doubled the transistor count of ``lo_mismatch``, which now runs 32 whole slices. The
   fresh-clone CI of commit 85084b7 took 4590 s on 8 cores, against an aim of 30 minutes: 3106 s for the
   gayal_quad spec group, 1290 s for its faults and 147 s for the slice_array spec group. Its figures equal
   those of the sign-off run of commit 5676a92 to the printed digit. At tt, from the file times of the run
   folders, ``tx_phases`` took 367 s, ``tx_backoff`` 419 s, ``lo_startup`` 509 s, one ``lo_mismatch`` sample
   158 s, ``model_agreement`` 497 s, ``evm`` 254 s, ``decoder_bench`` 5 s and ``decoder_flow`` 122 s. The
   CI of commit 36bed1c took 4166 s.

Recorded runs
-------------

These runs are not part of CI. Each was made on the schematic with the development runner, on the pulse-gate
design. The decks named here that belonged to that design (``tree_check.sp``, the slice check of the combiner
slice, ``slice_array_check.sp``, ``slice_edges.sp`` and the unrotated review) were removed with it, and are
in the history before commit 5676a92.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``lo_gen.sp``: overlap of adjacent pulses at the pulse former (ps)
     - 14.3
     - 6.2
     - 13.3
     - 10.4
   * - ``lo_gen.sp`` with half the clock amplitude (``amp=0.15``): overlap (ps)
     -
     - 7.1
     - 13.2
     -
   * - ``lo_gen.sp``: power of the converters and pulse gates (mW)
     - 5.02
     - 3.44
     - 3.42
     - 6.74
   * - ``slice_check.sp``: VDDA charge per bottom-plate rising edge (fC)
     - 54.5
     - 51.0
     - 52.0
     - 56.1
   * - ``slice_check.sp``: of which switch drains and crowbar (fC)
     - 19.6
     - 14.7
     - 15.5
     - 21.3
   * - ``tree_check.sp`` (P/N 2.15 and 2.3): leaf pulse width for a 111.8 ps input (ps)
     - 115.6
     - lost
     - lost
     -

``make no_clock CORNER=tt`` (schematic array, full code on the I axis) lets the divider free-run with EN high
and the clock pins idle. With the 2.8 µm pulse-gate pull-down (commit 546a820) the LO ran at 3.55 GHz and the
load saw -113 dBm. With the 1.9 µm pull-down (commit 539e3dc) it runs at 3.56 GHz and the load sees -47.6 dBm,
both taken as the RMS voltage from 6 to 12 ns.

``make review_unrotated CORNER=tt`` on commit 89d80db, before the LO wire loads were added, ran ``tx_phases``
(schematic, whole circuit) on a copy whose array has
quarter p on NAND4 stack position p - 1 in every slice. Its phase error was 10.7°, against 2.0° with the
rotated order in the same bench at tt, and its output power spread from 0.84 to 4.75 dBm against 1.27 to
4.44 dBm. The rotation stays.

The slice charge was taken with the first-cut switch (4/11 µm) driven by ideal 112 ps pulses. Its drain share
(29 to 38%) is the budget that the array efficiency row depends on, against the plan's 3 to 4 fF per µm of
switch NMOS (16 fF, or 17 to 19 fC at 1.08 to 1.2 V).
