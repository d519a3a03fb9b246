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

Converter at the slow corners
   At ss_cold and ss_hot the resistor-loaded preamplifier and its inverters switch in about 200 ps, and the LO is
   lost or turned into runt pulses. This is open: the converter is being redesigned around a self-biased
   inverter, and the rows that need the slow corners stay in ``signoff/pending``.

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
   At ss_hot and ss_cold the pulse former's output shrinks the 112 ps pulse to 102 to 106 ps, and the root
   output never reaches full swing at a fanout of 2.5 (``benches/dev/tree_check.sp``, schematic). This is open.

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
