# gayal-quad

gayal-quad is the final RF-DAC stage of a Bluetooth Low Energy and IEEE 802.15.4 transmitter on IHP SG13G2. It
is a 2.44 GHz quadrature switched-capacitor power amplifier with I/Q cell sharing. Thirty-two unit slices switch
the bottom plates of one capacitor array between VDDA and ground, and the common top plate drives an off-core
series inductor into a 50 Ω load. A four-phase LO at 25% duty lets each quarter of the carrier switch the slices
that its own thermometer word selects, so the open-circuit output in quarter p is n_p/32 of VDDA. A slice may be
on in an I quarter and a Q quarter of the same cycle. This cell sharing gives 3 dB more output power than an
array split into separate I and Q halves (Zanen, Klumperink and Nauta, "Analysis of Switched Capacitor Losses in
Polar and Quadrature Switched Capacitor PAs", Section IV).

```
CKP/CKN ─► ck_input ─► cml_div2 ─► cml2cmos ×4 ─► lo_tree ×4 ──────────► slice_array (32 × slice)
4.88 GHz       ▲        (÷2)        LI, LIB,       50% clocks, one leaf       │ VDDA
50 Ω source  lo_bias ◄── EN         LQ, LQB        a group of four slices     OUT ── L (Q 15) ── 50 Ω
                         │                                                    ▲
T1..T4[31:0], EN ────────┴────────────────────────────────────────────────────┘
```

The trees carry 50% clocks to every group of four slices, and the trunks of complementary trees are pulled
together by a weak inverter, which halves the converter duty error at the leaves. Each slice decodes its
four code bits into an I select (LI, LIB, held high or held low) and a Q select (LQB, LQ, high or low). Each
select passes NAND-type mixers, a select gate and a two-inverter driver, and a NAND2 of the two selects (the
quarter gate) drives the switch inverter on VDDA, so the 25% quarter exists only at the quarter gate's output
and crosses one gate and the switch. A slice on in two adjacent quarters sees one 50% select with the other
held high. The slice array is drawn in Magic Tcl from the kit's device generators (`layout/slice_array.tcl`),
and every whole-circuit bench simulates its extracted netlist.

![slice_array layout](doc/slice_array_layout.png)

## Results

Every figure below names its source. "CI" is the fresh-clone `.ci/run` of commit df0d7bb, the whole circuit
with the extracted array, run with the transient settings of the design notes' "Run time" section. "Array
alone" is `signoff sim signoff/slice_array.toml array_alone` of commit 5c05143 at each corner, the drawn array
with the bench settings that CI now uses. The LO figures come from schematic LO blocks, as do all blocks but the
array. Limits are the specification's. `doc/datasheet.rst` gives the same table with the curves.

| Figure (bench, source) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Good phases of eight (tx_phases; CI) | at least 8 | 8 | 0 | 0 | 8 |
| Output power, least of eight phases (tx_phases; CI) | at least 0 dBm | 2.07 dBm | no output on the axes | no output on the axes | 3.18 dBm |
| Array efficiency, least of eight phases (tx_phases; CI) | at least 30% | 41.4% | 0 | 0 | 41.5% |
| Output-phase error (tx_phases; CI) | at most 5° | 3.96° | 180° printed, axes dead | 180° printed, axes dead | 1.17° |
| Total supply power at full code (tx_phases; CI) | at most 40 mW, tt | 38.0 mW | | | 49.9 mW, not judged |
| Bottom-plate on-arc, mean of four positions and spread (tx_phases; CI) | | 110.5 ps, 3.6 ps | no whole arc | no whole arc | 116.9 ps, 1.4 ps |
| Axis against diagonal power (tx_phases; CI) | +0.24 dB ideal | +0.91 dB | | | +1.20 dB |
| AM-PM to 12 dB back-off (tx_backoff; CI) | at most 8° | 6.90° | 180° printed, axes dead | 180° printed, axes dead | 3.80° |
| Array efficiency at 6 dB back-off, stretch (tx_backoff; CI) | at least 20% | 21.3% | 0 | 0 | 22.4% |
| LO quadrature error, mean + 3σ of 20 samples (lo_mismatch; CI) | at most 5° | 3.78° | 4.97° | 5.16° | 2.51° |
| Overlap of adjacent pulses at the mixer inputs, 20 samples (lo_mismatch; CI) | 5 to 20 ps (plan) | 19.2 to 30.3 ps | 22.8 to 39.8 ps | 23.9 to 40.5 ps | 13.7 to 20.9 ps |
| LO lock after supply, enable or clock (lo_startup; CI) | at most 100 ns | 14.1 ns | 18.8 ns | 20.9 ns | 10.1 ns |
| Array efficiency of the drawn array alone, least of axis and diagonal (array_alone; array alone) | at least 30% | 42.1% | 0 | 0 | 42.1% |
| EVM of the 802.15.4 stream (evm; model, CI) | at most -25 dB | -200 dB (floor) | no parameters | no parameters | -200 dB (floor) |
| Model against transistors, five codes at 0° (model_agreement; model and extracted, CI) | at most 0.5 dB | 0.26 dB | no parameters | no parameters | 0.18 dB |
| Decoder bench failures, unknown outputs after reset (decoder_bench; RTL, CI) | 0 and 0 | 0 and 0 | | | |
| Decoder setup and hold slack, slow and fast corners, 5% derate (decoder_flow; routed, CI) | at least 0 ns | 10.92 ns, 0.179 ns | | | |
| Decoder detailed-route violations (decoder_flow; CI) | 0 | 0 | | | |

The whole circuit meets its transmitter rows at tt and ff_cold with the drawn array. The slice chain narrows
the quarter pulse on the drawn array, so the pulse gates make it wider than the plan's overlap window. At
ss_hot and ss_cold the slice chain loses the one-quarter pulse, so the axis codes give no output, every
transmitter figure is missed there, and the model has no on-arc to take. The converters' buffers were doubled
and their output inverters lengthened for LO mismatch, which brought the LO quadrature error from 6.05° to
4.97° at ss_hot and from 5.96° to 5.16° at ss_cold (CI of 1b03aaf against this CI), so ss_cold still misses its limit, and the phase budget's
goal is missed. The LO path itself runs at every corner, and the crossed corners (`make crossed`) show the same
picture. A slice that forms its quarters from two 50% clocks right before its driver kept the pulse at ss_hot
on the schematic, but its drawn and extracted array lost it again and gave 15.2° of phase error at tt. It is
kept on the branch `slice-formed-quarters` and described in the design notes. The rows that are not met are
listed with their reasons in `signoff/pending`, and the failures and attempts behind them in
`doc/design_notes.rst`.

## Getting started

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Magic with the kit's device generators, netgen and KLayout (which `signoff` runs for LVS and DRC), Icarus
Verilog for the model and the decoder, Verilator with g++ for the model in the `evm` bench, OpenROAD with the flow scripts in `$FLOW_HOME` for the decoder, and
Tcl 8.6 with tcllib. `signoff` is the project's sign-off: its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first installs any missing Debian package, draws the
slice array and runs the whole circuit with the extracted array at the typical corner, and the second runs the
tests of the measurement code and the model:

```
make tx_phases
make test
```

`make bench BENCH=lo_startup CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs the whole
sign-off of the transmitter. `.ci/run` builds everything, runs the tests and signs off both configurations:
`signoff/gayal_quad.toml` (the whole circuit, the model and the decoder, with their benches, faults and goal) and `signoff/slice_array.toml`
(the drawn array alone, with DRC, LVS, extraction and its own bench). On 8 cores `.ci/run` took 3914 s (CI of
df0d7bb) and 3543 s (CI of 7eb00f3, which gave the same figures), against an aim of 30 minutes. Runs that are not part of CI are make
targets whose results are recorded in `doc/design_notes.rst`:

| Target | Run |
|---|---|
| `make layout`, `make layout_png` | The slice array GDS in build/layout, and the layout picture in doc/ |
| `make power_split` | Supply power of each block group at tt, full code on an axis and a diagonal |
| `make crossed` | The shortest bench of each block at the crossed corners |
| `make slice_check CORNER=...` | On-arcs of four code classes on one group and the edges they share (schematic) |
| `make slice_decode CORNER=...` | Selects of all sixteen code combinations and of EN low (schematic) |
| `make no_clock CORNER=...` | The whole circuit with EN high and the clock pins idle (schematic) |
| `make harmonics RUN=...` | Harmonics at the load for each full code of a `tx_phases` run folder |
| `make plots BACKOFF=... PHASES=... LABEL=...` | The datasheet curves from `tx_backoff` and `tx_phases` run folders (installs matplotlib in build/venv) |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level `gayal_quad.spice` and `slice_array.spice` (generated by `scripts/gen_netlists.tcl`) |
| model/ | The real-number SystemVerilog model and its code-schedule bench |
| rtl/ | The I/Q decoder |
| layout/ | The Magic Tcl script that draws slice_array, and the script of its picture |
| benches/ | ngspice decks of the sign-off benches, their Tcl post-processing, and the command benches of the model and the decoder |
| benches/dev/ | Development benches of single blocks, run with `tclsh benches/dev/run.tcl CORNER DECK` |
| meas/ | Tcl measurement code: single-bin DFT, phase picking, array efficiency, LO arcs, lock detection, model parameters and runs, the 802.15.4 stream, EVM, flow reports |
| tests/ | tcltest cases of the measurement code, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| doc/ | Datasheet, design review, design notes, and the curves and layout picture |
| scripts/ | Netlist generator, install check, and the scripts of the make targets |
| tests/faults/ | Planted faults: deliberate test bugs applied to a copy by the sign-off's fault check |
