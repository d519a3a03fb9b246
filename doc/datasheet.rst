gayal-quad datasheet
====================

gayal-quad is the final RF-DAC stage of a Bluetooth Low Energy and IEEE 802.15.4 transmitter on IHP SG13G2. It
is a 2.44 GHz quadrature switched-capacitor power amplifier with I/Q cell sharing (Q25). You feed it a 4.88 GHz
differential clock and four 32-bit thermometer words, and its output pin OUT drives an off-chip series inductor
into a 50 Ω load. The decoder ``iq_decoder`` turns signed I/Q samples at 64 MHz into those words.

Thirty-two unit slices switch the bottom plates of one capacitor array between VDDA and ground. A four-phase
LO at 25% duty lets each quarter of the carrier switch the slices that its own word selects, so the
open-circuit output in quarter p is n_p/32 of VDDA. A slice may be on in an I quarter and a Q quarter of the same
cycle. The LO trees carry 50% clocks to every group of four slices. Each slice selects one I clock (LI or LIB)
and one Q clock (LQB or LQ), or holds either select high or low, from its own code bits, and a NAND2 of the
two selects forms its quarter and drives its switch, so the quarter crosses one gate and the switch.

Every figure in this datasheet names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. In the whole-circuit runs the slice array is the extracted drawn layout and
every other block is its schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - CKP, CKN
     - input
     - RF
     - 4.88 GHz differential clock, AC coupled on chip
   * - EN
     - input
     - VDD
     - High enables the bias and the LO. Low holds every bottom plate low
   * - T1[31:0] to T4[31:0]
     - input
     - VDD
     - Thermometer words of quarters 1 to 4, bit k selects slice k
   * - OUT
     - output
     - VDDA
     - Common top plate, to the off-chip series inductor
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - LO path, slice decode, selects and quarter gates
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - Switch inverters only. Its power is the array-supply power
   * - VSS
     - ground
     -
     - Common ground and substrate

The decoder ``iq_decoder`` (rtl/iq_decoder.sv) has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 64 MHz code clock
   * - rst_n
     - input
     - Asynchronous reset, active low. Every word is zero in reset
   * - i_code, q_code
     - input
     - Signed 7-bit I and Q, saturated to ±32 inside
   * - t1, t2, t3, t4
     - output
     - Registered thermometer words for T1 to T4

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD and VDDA
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 °C
   * - Clock
     - 4.88 GHz sine, 0.3 V peak on each side behind 50 Ω
   * - Load
     - Series inductor of 4.6 nH with Q of 15 at 2.44 GHz, 50 fF of pad at OUT, 50 Ω
   * - Code clock
     - 64 MHz. A code changes only between two carrier cycles of the array's own timing

The sign-off corners are tt (1.2 V, 27 °C), ss_hot (1.08 V, 85 °C), ss_cold (1.08 V, -40 °C) and ff_cold
(1.32 V, -40 °C), with resistors and capacitors at their worst case on the slow corners.

Code convention
---------------

A code is a pair of integers I and Q in [-32, 32], and the quarter codes are sign and magnitude: n1 = max(I, 0),
n3 = max(-I, 0), n4 = max(Q, 0) and n2 = max(-Q, 0). Slice k is on in quarter p when k < n_p. Quarter p is
centred on carrier phase (p - 1)·90°, so the fundamental at the load follows I·cos ωt - Q·sin ωt and the output
phase is atan2(Q, I). Full code at a phase is the largest integer pair on the circle of radius 32 at that
angle: (32, 0) and (22, 22) and their rotations at the eight phases k·45°, so the diagonals lie 0.24 dB below
the axes. Zero turns every slice off.

With sign and magnitude codes all 32 slices switch together on an axis at full code, so the array loses no
charge to redistribution there. The price is even harmonics on the axes (see Harmonics).

Results
-------

Limits are the specification's. "Run" is ``signoff run`` of both configurations on commit 5676a92. The
model rows come from ``model_agreement`` and ``evm`` run on commit 9e6a94d, which takes the model's parameters
from a transient with the LO path; the circuit is the same in both commits. "1.08 V" is
``signoff sim signoff/gayal_quad.toml tx_phases --corner tt --at vdd=1.08 --at vdda=1.08 --at temp=85,-40`` of
the same circuit, typical transistors at the low end of the supply, which no locked corner holds.

.. list-table::
   :header-rows: 1

   * - Figure (bench; source, run)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Good phases of eight (tx_phases; extracted, run)
     - at least 8
     - 8
     - 8
     - 8
     - 8
   * - Output power, least of eight phases (tx_phases; extracted, run)
     - at least 0 dBm
     - 1.99 dBm
     - -0.11 dBm, missed
     - -2.62 dBm, missed
     - 3.12 dBm
   * - Array efficiency, least of eight phases (tx_phases; extracted, run)
     - at least 30%
     - 45.7%
     - 41.8%
     - 35.8%
     - 46.2%
   * - Output-phase error without mismatch (tx_phases; extracted, run)
     - at most 5°
     - 2.62°
     - 11.5°, missed
     - 12.1°, missed
     - 1.45°
   * - Output-phase error with the LO-path quadrature error added (tx_phases and lo_mismatch; run)
     - at most 5°
     - 5.78°, missed
     - 29.3°, missed
     - 28.9°, missed
     - 4.05°
   * - Total supply power at full code (tx_phases; extracted, run)
     - at most 40 mW at tt
     - 38.9 mW
     -
     -
     - 50.3 mW (not judged)
   * - One-quarter on-arc, mean over the axis codes and spread (tx_phases; extracted, run)
     -
     - 116.2 ps, 2.8 ps
     - 141.4 ps, 12.5 ps
     - 82.3 ps, 27.2 ps
     - 115.9 ps, 1.2 ps
   * - Two-quarter on-arc, mean over the diagonal codes and spread (tx_phases; extracted, run)
     -
     - 224.4 ps, 0.4 ps
     - 260.1 ps, 2.2 ps
     - 198.8 ps, 6.4 ps
     - 221.4 ps, 0.5 ps
   * - Axis against diagonal power (tx_phases; extracted, run)
     - +0.24 dB ideal
     - +1.02 dB
     - +1.75 dB
     - -2.61 dB
     - +1.07 dB
   * - AM-PM to 12 dB back-off (tx_backoff; extracted, run)
     - at most 8°
     - 9.85°, missed
     - 19.3°, missed
     - 14.6°, missed
     - 5.51°
   * - Array efficiency at 6 dB back-off, stretch (tx_backoff; extracted, run)
     - at least 20%
     - 23.9%
     - 19.9%, missed
     - 13.7%, missed
     - 25.2%
   * - LO quadrature error, mean + 3σ of 20 samples (lo_mismatch; schematic LO and slices, run, from the
       per-sample figures)
     - at most 5°
     - 3.16°
     - 17.8° (18 samples), missed
     - 16.9°, missed
     - 2.60°
   * - Select duty at the quarter-gate inputs over 20 samples (lo_mismatch; schematic, run)
     - 48.5 to 51.5% in the plan
     - 50.7 to 58.5%
     - 45.3 to 99.6%
     - 14.3 to 73.0%
     - 51.8 to 56.8%
   * - LO lock after supply, enable or clock (lo_startup; schematic LO, run)
     - at most 100 ns
     - 14.7 ns
     - 19.4 ns
     - 22.3 ns
     - 10.2 ns
   * - Array efficiency of the drawn array alone (array_alone; extracted, run)
     - at least 30%
     - 46.6%
     - 46.7%
     - 48.5%
     - 46.5%
   * - EVM of the 802.15.4 stream (evm; model, run of 9e6a94d)
     - at most -25 dB
     - -200 dB (floor)
     - -200 dB (floor)
     - -200 dB (floor), from a model that misses its agreement here
     - -200 dB (floor)
   * - Model against transistors, five codes at 0° (model_agreement; model and extracted, run of 9e6a94d)
     - at most 0.5 dB
     - 0.11 dB
     - 0.37 dB
     - 0.91 dB, missed
     - 0.07 dB
   * - Decoder bench failures and unknown outputs after reset (decoder_bench; RTL, run)
     - 0 and 0
     - 0 and 0
     -
     -
     -
   * - Decoder setup and hold slack, slow and fast corners with 5% derate (decoder_flow; routed, run)
     - at least 0 ns
     - 10.92 ns, 0.179 ns
     -
     -
     -
   * - Decoder detailed-route violations (decoder_flow; routed, run)
     - 0
     - 0
     -
     -
     -

Typical transistors at 1.08 V, whole circuit with the extracted array ("1.08 V" above), and the drawn array
alone (``array_alone`` in the run of 5676a92):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - 85 °C
     - -40 °C
   * - Good phases of eight (tx_phases)
     - at least 8
     - 8
     - 8
   * - Output power, least of eight phases (tx_phases)
     - at least 0 dBm
     - 0.84 dBm
     - 0.74 dBm
   * - Array efficiency, least of eight phases (tx_phases)
     - at least 30%
     - 45.3%
     - 47.5%
   * - Output-phase error without mismatch (tx_phases)
     - at most 5°
     - 4.54°
     - 4.55°
   * - Array efficiency of the drawn array alone (array_alone)
     - at least 30%
     - 46.3%
     - 48.0%

The total supply power is judged at tt only. The specification's phase-error row adds the LO-path
quadrature error of ``lo_mismatch`` to the phase error of ``tx_phases``, so at tt the sum of 2.62° and 3.16°
misses it, while each part alone is under 5°.

Layout
------

The drawn slice array, 245.8 by 55.5 µm, 32 slices at a 7.14 µm pitch with a dummy at each end:

.. image:: slice_array_layout.png

What the 1.2 V bulk process changes
-----------------------------------

The ideal Q25 array delivers P = α²·VDDA²/(π²·R_L) into the load, the amplitude at \|I + jQ\| = 32 being
√2·VDDA/π (Zanen, Klumperink and Nauta, "Analysis of Switched Capacitor Losses in Polar and Quadrature Switched
Capacitor PAs", Section IV.A). At 1.2 V and 50 Ω that is 4.65 dBm. ``tx_phases`` at tt (run of 5676a92) gives
3.20 dBm at (32, 0) and 2.02 dBm at (22, 22).

Switch sizing
   A thin-oxide switch at 1.2 V has a high on-resistance for its drain capacitance, and the drain capacitance
   costs 32·VDDA²·f for every femtofarad on an axis. The switch is 5 µm NMOS and 7 µm PMOS with shared drains,
   which gives the array 11.2 Ω through the PMOS switches and 4.11 Ω through the NMOS switches at the carrier
   (AC run of the extracted array at tt in ``model_agreement``). Weighted by the one-quarter arc of 116 ps,
   the time-averaged switch resistance on an axis is about 6.1 Ω, which with the 4.70 Ω loss of the inductor
   costs about 1.7 dB against the ideal expression. The sign and magnitude code puts no charge-sharing loss on
   an axis: the switched-capacitor loss of Section II.B of the same paper, with \|Δn\| = 32 at both edges, is
   zero there, and the 3.85 mW that VDDA delivers at (32, 0) is the 2.09 mW in the load, the switch resistance
   and the drain and gate-drain charge of the switches. At (22, 22) two edges a period move 22 slices each,
   which costs 2·f·½·(22/32)(10/32)·C·VDDA² = 0.73 mW with the 968 fF series capacitance, against the 3.46 mW
   that VDDA delivers and 1.59 mW in the load. The paper's expression for its offset-code Q25 array (Section
   IV.B, equation 19) gives 1.36 mW at full scale for the same capacitance and supply. The PMOS is narrower
   than its resistance would ask, because the switch gates are the load of the quarter gate in every slice.
   That keeps the supply power under 40 mW at tt but costs AM-PM: at code 8 the eight switching slices move
   their charge against the 24 held ones through this resistance, which sets the AM-PM of 9.85° at tt.

Edge rate
   The switch gates take 42 ps from 10 to 90% at tt (slice transient with the LO path, extracted array), a
   quarter of a quarter period. The edge acts as a rectangular filter of 52.5 ps on the open-circuit output,
   which lowers the fundamental by sinc(π·f·t_tr), 0.24 dB (Section VI of the same paper, equation 20). The
   timing of a switching slice also depends on how many others switch with it: on an axis at full code all 32
   switch and the top plate follows them, on a diagonal ten slices hold the top plate and the switching ones
   move more charge during the gate ramp. With ideal gate pulses into the switches and capacitors alone this
   puts the diagonal code 41 to 42° from the axis code instead of 45° (design notes), and the one-quarter arc,
   which ends before the quarter gate has settled, adds to it, so the diagonal codes lag the axis codes by
   about 4° at tt.

LO generation
   A 102 ps pulse does not survive a chain of inverters at the slow corners, where an edge takes half of it.
   So no quarter exists before the last gate of a slice: the trees and the select paths carry 50% clocks, and
   a NAND2 of an I select and a Q select forms the quarter and drives the switch. A quarter opens on the rise
   of one select and closes on the fall of the other, so the select duty sets its width, and a duty difference
   between the I and the Q selects would turn into phase error. The four converters give 54.7% at tt and
   46.9% at ss_cold (``lo_gen.sp``, schematic), and a weak inverter from each trunk's complement pulls the
   complementary trunks' crossings together, which brings the group lines to 49 to 54% over the corners. The
   select paths then add their own distortion, so the selects reach the quarter gates at 50.7 to 58.5% duty at
   tt over 20 mismatch samples, 45 to 100% at ss_hot and 14 to 73% at ss_cold (``lo_mismatch``, run). The one-quarter
   arc is therefore 116 ps at tt and 82 ps at ss_cold, and the slow corners lose output power and phase.
   Every slice's own select path adds its mismatch, averaged over the slices that a code selects, to that of
   the shared divider, converters and trees. The LO quadrature error is 3.16° at tt and 2.60° at ff_cold.

Harmonics
---------

With sign and magnitude codes an axis code drives one quarter alone, a pulse of about 25% duty that is rich in
even harmonics. At the load of ``tx_phases`` at tt (``make harmonics`` on the record of the CI of 85084b7,
extracted array) the second harmonic is -10.5 to -10.9 dBc on the axes and -22.7 to -22.9 dBc on the diagonals,
and the third is -24.7 to -26.8 dBc on the axes and -21.5 to -21.6 dBc on the diagonals. The series inductor is
the only filter. A differential version of the array would cancel the even harmonics.

Output with EN high and no clock
--------------------------------

With EN high and the clock pins idle, the divider free-runs. In ``make no_clock`` at tt (schematic array,
full code on the I axis, commit 5676a92) the LO clock runs at 3.56 GHz and the load power, taken as the RMS
voltage from 6 to 12 ns, is -82.6 dBm. Hold EN low whenever the clock is absent. No noise figure is given, because no
``.noise`` run of the LO path was made.

Model
-----

``model/gayal_quad.sv`` is a real-number model on an integer time base, a 64th of the carrier period a step. In
each period it forms the Thevenin voltage n_p/32·VDDA of each quarter, convolved with a rectangle of the edge
time t_edge, and drives one state equation of the output network: the series array capacitance C_s with
voltage v_cs, the node OUT with shunt capacitance C_sh and voltage v_out, and the series inductor L with loss
r_L and current i_L into R_load. The switch resistance is the parallel combination of the switches on to VDDA
(r_pmos for all 32) and to ground (r_nmos). Each quarter's closing edge moves by the measured on-arc less a
quarter period. A late edge holds max(n_p, n_p+1) for that time and an early edge min(n_p, n_p+1), because a
slice on in both quarters stays on across the quarter boundary. The state equation is discretised once at start
with a third-order Padé rule, which is stable at the 6.4 ps step with switch time constants far below it.

The parameters come from runs at the corner of the bench, never from a table:

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
     - tt (extracted array, ``model_agreement`` run on commit 9e6a94d)
   * - r_pmos, r_nmos
     - AC run of the array at 2.44 GHz, every switch to VDDA or to ground
     - 11.2 Ω, 4.11 Ω
   * - C_s
     - AC run from VDDA into OUT
     - 968 fF
   * - C_sh
     - AC run at OUT, less the series branch, plus the 50 fF pad
     - 72.8 fF
   * - t_edge
     - Transient of the LO path, the trees and the array with the four slices of group 0 on in quarter 1:
       switch-gate 10 to 90% time over 0.8
     - 52.5 ps
   * - t_onarc
     - The same transient: bottom-plate on-arc
     - 121.2 ps
   * - L, r_L, R_load
     - The bench load
     - 4.6 nH, 4.70 Ω, 50 Ω

The model runs in Icarus at about 15 to 30 µs a step, and compiled by Verilator, as ``evm`` runs it, at about 1.4 µs a step (28 s for the 20 million steps of the stream at tt, design notes, "Model compiled for the EVM stream"). ``model_agreement`` compares it with the whole circuit at
(32, 0), (22, 0), (16, 0), (11, 0) and (8, 0), and ``evm`` drives a fixed-seed 802.15.4 O-QPSK half-sine stream
of 256 chips at 2 Mchip/s, sampled at 64 MHz, through the decoder RTL into the model. At every chip instant
one rail of the stream is at its peak and the other at zero, and the code is held long enough for the output
network to settle, so the model meets the stream exactly there and ``evm`` prints its floor of -200 dB. The
row checks the carrier, the signs and the axis order of the decoder and model chain.

Decoder
-------

The decoder saturates I and Q to ±32, splits them into the four quarter codes and registers the four words on
the rising edge of clk. Through the kit's stock OpenROAD flow at 64 MHz it has 10.92 ns of setup slack and
0.179 ns of hold slack at the slow corner (1.08 V, 125 °C) and more at the fast corner (1.32 V, -40 °C), both
with a 5% derate, and no detailed-route violation (``decoder_flow``). The flow assumes inputs that arrive
between 0.5 and 3.0 ns after the clock edge and outputs that must be valid 3.0 ns before the next one.

Known limitations
-----------------

- AM-PM to 12 dB back-off misses at tt (9.85° against 8°), ss_hot and ss_cold. A switch large enough for 8°
  together with select drivers that hold the phase error at 1.08 V under 5° needs more than the 40 mW of supply
  at tt, whether the quarter gate drives the switch or a tapered driver follows it (design notes, AM-PM at tt
  and Tapered switch driver after the quarter gate).
- At 1.08 V with slow transistors (ss_hot and ss_cold) the selects reach the quarter gates far from 50% duty,
  so the output power, the phase error, the LO quadrature error and the model's agreement miss there, though
  every full code gives its phase. The select path turns each point of duty error at its tree leaf into
  several at the quarter gate, and wider select gates, mixers and first driver inverters did not meet both
  slow corners within the supply at tt (design notes, Duty gain of the select path at the slow corners). In 2
  of 20 mismatch samples at ss_hot one select of one slice never toggles.
- The specification's phase-error row, with the LO-path quadrature error added, misses at tt (2.62° and
  3.16° add to 5.78°) and is met at ff_cold only.
- In 2 of the 20 mismatch samples at ss_hot a select never toggles and the post of ``lo_mismatch`` stops, so
  signoff gives the LO quadrature row no figure. The figures of that row are the mean plus three sigma of the
  per-sample figures that the bench printed.
- The model misses its agreement with the transistors at ss_cold (0.91 dB), so the EVM figure at ss_cold comes
  from a model that does not hold there. Its parameters are the same for every quarter, so it cannot show the
  quarter-to-quarter spread of the axis codes that the select duty gives at ss_cold.
- The fresh-clone CI of commit 36bed1c took 4166 s on 8 cores, against an aim of 30 minutes. ``lo_mismatch`` runs 32
  whole slices, about 130 CPU seconds a sample.
- The select duty at the quarter-gate inputs, 50.7 to 58.5% at tt, is wider than the plan's 48.5 to 51.5%.

The open rows and their reasons are listed in ``signoff/pending``, and the attempts behind them in the design
notes.
