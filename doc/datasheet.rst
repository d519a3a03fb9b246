gayal-quad datasheet
====================

gayal-quad is the final RF-DAC stage of a Bluetooth Low Energy and IEEE 802.15.4 transmitter on IHP SG13G2. It
is a 2.44 GHz quadrature switched-capacitor power amplifier with I/Q cell sharing (Q25). You feed it a 4.88 GHz
differential clock and four 32-bit thermometer words, and its output pin OUT drives an off-chip series inductor
into a 50 Ω load. The decoder ``iq_decoder`` turns signed I/Q samples at 64 MHz into those words.

Thirty-two unit slices switch the bottom plates of one capacitor array between VDDA and ground. A four-phase
LO at 25% duty lets each quarter of the carrier switch the slices that its own word selects, so the
open-circuit output in quarter p is n_p/32 of VDDA. A slice may be on in an I quarter and a Q quarter of the same
cycle. The LO trees carry 50% clocks, and a pulse gate beside each group of four slices forms the quarter pulses
from the rising edges of the four clocks.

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
     - High enables the bias and the LO. Low holds the quarter pulses and every bottom plate low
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
     - LO path, slice mixers and drivers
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

Limits are the specification's. "CI" is the fresh-clone ``.ci/run`` of commit df0d7bb, with the extracted
array and the transient settings of the design notes' "Run time" section. "Array alone" is
``signoff sim signoff/slice_array.toml array_alone`` of commit 5c05143 at each corner, the drawn array with the
bench settings that CI now uses. A slow
corner marked "no output" is one where the slice chain loses the one-quarter pulse, so the axis codes give no
output (see Known limitations).

.. list-table::
   :header-rows: 1

   * - Figure (bench; source, run)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Good phases of eight (tx_phases; extracted, CI)
     - at least 8
     - 8
     - 0
     - 0
     - 8
   * - Output power, least of eight phases (tx_phases; extracted, CI)
     - at least 0 dBm
     - 2.07 dBm
     - no output
     - no output
     - 3.18 dBm
   * - Array efficiency, least of eight phases (tx_phases; extracted, CI)
     - at least 30%
     - 41.4%
     - no output
     - no output
     - 41.5%
   * - Output-phase error (tx_phases; extracted, CI)
     - at most 5°
     - 3.96°
     - 180° printed, no output
     - 180° printed, no output
     - 1.17°
   * - Total supply power at full code (tx_phases; extracted, CI)
     - at most 40 mW at tt
     - 38.0 mW
     -
     -
     - 49.9 mW (not judged)
   * - Bottom-plate on-arc at full code, mean of four positions and spread (tx_phases; extracted, CI)
     -
     - 110.5 ps, 3.6 ps
     - no whole arc
     - no whole arc
     - 116.9 ps, 1.4 ps
   * - Axis against diagonal power (tx_phases; extracted, CI)
     - +0.24 dB ideal
     - +0.91 dB
     -
     -
     - +1.20 dB
   * - AM-PM to 12 dB back-off (tx_backoff; extracted, CI)
     - at most 8°
     - 6.90°
     - 180° printed, no output
     - 180° printed, no output
     - 3.80°
   * - Array efficiency at 6 dB back-off, stretch (tx_backoff; extracted, CI)
     - at least 20%
     - 21.3%
     - 0
     - 0
     - 22.4%
   * - LO quadrature error, mean + 3σ of 20 samples (lo_mismatch; schematic LO, CI)
     - at most 5°
     - 3.78°
     - 4.97°
     - 5.16°
     - 2.51°
   * - Overlap of adjacent pulses at the mixer inputs, 20 samples (lo_mismatch; schematic LO, CI)
     - 5 to 20 ps in the plan
     - 19.2 to 30.3 ps
     - 22.8 to 39.8 ps
     - 23.9 to 40.5 ps
     - 13.7 to 20.9 ps
   * - LO lock after supply, enable or clock (lo_startup; schematic LO, CI)
     - at most 100 ns
     - 14.1 ns
     - 18.8 ns
     - 20.9 ns
     - 10.1 ns
   * - Array efficiency of the drawn array alone (array_alone; extracted, array alone)
     - at least 30%
     - 42.1%
     - 0
     - 0
     - 42.1%
   * - EVM of the 802.15.4 stream (evm; model, CI)
     - at most -25 dB
     - -200 dB (floor)
     - no parameters
     - no parameters
     - -200 dB (floor)
   * - Model against transistors, five codes at 0° (model_agreement; model and extracted, CI)
     - at most 0.5 dB
     - 0.26 dB
     - no parameters
     - no parameters
     - 0.18 dB
   * - Decoder bench failures and unknown outputs after reset (decoder_bench; RTL, CI)
     - 0 and 0
     - 0 and 0
     -
     -
     -
   * - Decoder setup and hold slack, slow and fast corners with 5% derate (decoder_flow; routed, CI)
     - at least 0 ns
     - 10.92 ns, 0.179 ns
     -
     -
     -
   * - Decoder detailed-route violations (decoder_flow; routed, CI)
     - 0
     - 0
     -
     -
     -

The total supply power is judged at tt only. At ss_hot and ss_cold the model has no parameters, because the
slice transient that gives the on-arc has no on-arc when the slice chain loses the pulse, so ``evm`` and
``model_agreement`` print no figure there.

Main curves
-----------

Output power and array efficiency against code at 0° and 45° (``tx_backoff`` at tt in the CI of commit df0d7bb,
extracted array):

.. image:: datasheet_backoff.png

AM-PM, the phase change from full code against back-off (``tx_backoff`` at tt in the same CI). The largest
change is 6.90° at (8, 0):

.. image:: datasheet_ampm.png

Phase deviation and output power at the eight full codes (``tx_phases`` at tt in the same CI). The axis codes
lead by 3.6 to 4.0° and the diagonal codes lag by 3.7 to 3.9°:

.. image:: datasheet_phases.png

The drawn slice array, 288.6 by 38.7 µm, 32 slices at an 8.4 µm pitch with a dummy at each end:

.. image:: slice_array_layout.png

What the 1.2 V bulk process changes
-----------------------------------

The ideal Q25 array delivers P = α²·VDDA²/(π²·R_L) into the load, the amplitude at |I + jQ| = 32 being
√2·VDDA/π (Zanen, Klumperink and Nauta, "Analysis of Switched Capacitor Losses in Polar and Quadrature Switched
Capacitor PAs", Section IV.A). At 1.2 V and 50 Ω that is 4.65 dBm. ``tx_phases`` at tt (CI of df0d7bb) gives 3.06 dBm at (32, 0) and
2.12 dBm at (22, 22). The model's parameters, taken from runs of the drawn array at tt (``model_agreement``),
account for most of the difference.

Switch sizing
   A thin-oxide switch at 1.2 V has a high on-resistance for its drain capacitance, and the drain capacitance
   costs 32·VDDA²·f for every femtofarad on an axis. The switch is 5 µm NMOS and 13.5 µm PMOS with shared drains,
   which gives the array 6.36 Ω through the PMOS switches and 4.08 Ω through the NMOS switches at the carrier
   (AC run of the extracted array, tt). With the 4.70 Ω loss of the inductor, the resistive divider alone
   costs about 1.5 dB against the ideal expression (a time-averaged switch resistance of 4.65 Ω). The sign and
   magnitude code puts no charge-sharing loss on an axis: the switched-capacitor loss of Section II.B of the
   same paper, with |Δn| = 32 at both edges, is zero there, and the 4.27 mW that VDDA delivers at (32, 0) in
   that run is the 2.02 mW in the load, the switch resistance and the drain and gate-drain charge of the
   switches. At (22, 22) two edges a period move 22 slices each, which costs
   2·f·½·(22/32)(10/32)·C·VDDA² = 0.73 mW with the 970 fF series capacitance (AC run), against the 3.91 mW that
   VDDA delivers and 1.63 mW in the load. For comparison, the paper's expression for its offset-code Q25 array
   (Section IV.B, equation 19) gives 1.36 mW at full scale for the same capacitance and supply.

Edge rate
   The switch gates take 51 ps from 10 to 90% at tt (slice transient, extracted array), a fifth of a quarter
   period. The edge acts as a rectangular filter of 64.3 ps on the open-circuit output, which lowers the
   fundamental by sinc(π·f·t_tr), 0.36 dB (Section VI of the same paper, equation 20). The timing of a
   switching slice also depends on how many others switch with it: on an axis at full code all 32 switch and
   the top plate follows them, on a diagonal ten slices hold the top plate. The diagonal codes lag the axis
   codes by about 8° at tt, which gives the ±4° deviations of the 3.96° phase error (CI of df0d7bb). A 1.5 times stronger
   last driver stage did not reduce the lag in a schematic check, while the wider pulses below reduced it
   from about 14° to 8° (design notes).

LO generation
   A 102 ps pulse does not survive a chain of inverters at the slow corners, where an edge takes half of it.
   The trees therefore carry 50% clocks, and a pulse gate beside each group of four slices forms the quarters
   from rising edges only, so the clock duty cycle drops out. The pulse still passes the slice's mixer,
   combiner and four-stage driver, which narrow it on the drawn array. With 9 to 20 ps of overlap at the mixer
   inputs (CI of 6e350ea) the bottom-plate on-arc at full code was 82.9 ps at tt, and the axis codes fell
   1.27 dB below the diagonal ones with 6.97° of phase error. The pulse gate now makes the pulse wider. The
   overlap at the mixer inputs is 19 to 30 ps at tt, and the on-arc is 110.5 ps, 8 ps above a quarter period
   (CI of df0d7bb). The axis codes then lie 0.91 dB above the diagonal ones instead of 0.24 dB, mostly because
   an on-arc this long raises an axis code by about 0.45 dB over exact quarters. At ss_hot and ss_cold the
   chain loses the pulse altogether. Every slice shares the error of the divider, the four converters and the
   tree roots, so the converters' buffers are twice their first width and their output inverters have 0.18 µm
   channels, which took the LO quadrature error at ss_hot from 6.05° (CI of 1b03aaf) to 4.97° (CI of 33af6f7)
   for 1 mW more in the converters at tt (``lo_gen.sp``, schematic).

Harmonics
---------

With sign and magnitude codes an axis code drives one quarter alone, a pulse of about 25% duty that is rich in
even harmonics. At the load of ``tx_phases`` at tt (``make harmonics`` on the record of the CI of df0d7bb, extracted array)
the second harmonic is -10.3 dBc on the axes and -21.5 to -22.2 dBc on the diagonals, and the third is -23.3
to -23.4 dBc on the axes and -21.6 to -22.0 dBc on the diagonals. The series inductor is the only filter. A differential version of the array would cancel
the even harmonics.

Output with EN high and no clock
--------------------------------

With EN high and the clock pins idle, the divider free-runs. In ``make no_clock`` at tt (schematic array,
full code on the I axis, commit 539e3dc) the LO clock runs at 3.56 GHz and the load power, taken as the RMS
voltage from 6 to 12 ns, is -47.6 dBm. At that rate a quarter pulse is about 70 ps wide and the slice chain
passes little of it. Hold EN low whenever the clock is absent. No noise figure is given, because no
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
slice on in both quarters stays on through the handover. The state equation is discretised once at start
with a third-order Padé rule, which is stable at the 6.4 ps step with switch time constants far below it.

The parameters come from runs at the corner of the bench, never from a table:

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
     - tt (extracted array, ``model_agreement`` run)
   * - r_pmos, r_nmos
     - AC run of the array at 2.44 GHz, every switch to VDDA or to ground
     - 6.36 Ω, 4.08 Ω
   * - C_s
     - AC run from VDDA into OUT
     - 970 fF
   * - C_sh
     - AC run at OUT, less the series branch, plus the 50 fF pad
     - 73.1 fF
   * - t_edge
     - Transient of one slice at each combiner position: switch-gate 10 to 90% time over 0.8
     - 64.3 ps
   * - t_onarc
     - The same transient: bottom-plate on-arc
     - 116.7 ps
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

- At ss_hot and ss_cold the slice chain loses the one-quarter pulse at 1.08 V with slow transistors, so the
  axis codes give no output. Every transmitter row is missed there, and the model has no parameters there.
  A slice that forms the quarter right before its driver from two 50% clocks kept the pulse at ss_hot on the
  schematic, but lost it on its extracted array (design notes), so it is not in this circuit.
- The LO quadrature error, mean plus three sigma of 20 samples, is 5.16° at ss_cold against 5°. It is 4.97° at
  ss_hot, with little margin.
- The sum of the worst phase error and the worst LO quadrature error over the corners, the goal of the phase
  budget, is not met: 3.96° and 3.78° at tt alone.
- The whole CI takes 59 to 65 minutes on 8 cores (CI of 7eb00f3 and of df0d7bb), against an aim of 30 minutes. The whole-circuit
  benches take 9 to 11 minutes a corner there, well inside their 40-minute time-outs.
- At tt the overlap of adjacent quarter pulses at the mixer inputs (19 to 30 ps) is wider than the plan's
  5 to 20 ps, because it makes up for the narrowing in the drawn slice chain.

The open rows and their reasons are listed in ``signoff/pending``, and the attempts behind them in the design
notes.
