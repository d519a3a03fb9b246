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

Every figure below names its source. "Run" is `signoff run` of both configurations on commit 5676a92: the whole
circuit with the extracted array, the LO blocks as schematics, and the decoder as RTL and routed netlist. The
model rows come from `model_agreement` and `evm` run on commit 9e6a94d, which takes the model's parameters from a
transient with the LO path; the circuit is the same in both commits. "1.08 V" is
`signoff sim signoff/gayal_quad.toml tx_phases --corner tt --at vdd=1.08 --at vdda=1.08 --at temp=85,-40`
of the same circuit, typical transistors at the low end of the supply at both temperature ends, which no
locked corner holds. Limits are the specification's. `doc/datasheet.rst` gives the same table.

| Figure (bench, source) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Good phases of eight (tx_phases; run) | at least 8 | 8 | 8 | 8 | 8 |
| Output power, least of eight phases (tx_phases; run) | at least 0 dBm | 1.99 dBm | -0.11 dBm, missed | -2.62 dBm, missed | 3.12 dBm |
| Array efficiency, least of eight phases (tx_phases; run) | at least 30% | 45.7% | 41.8% | 35.8% | 46.2% |
| Output-phase error without mismatch (tx_phases; run) | at most 5° | 2.62° | 11.5°, missed | 12.1°, missed | 1.45° |
| Output-phase error with the LO-path quadrature error added (tx_phases and lo_mismatch; run) | at most 5° | 5.78°, missed | 29.3°, missed | 28.9°, missed | 4.05° |
| Total supply power at full code (tx_phases; run) | at most 40 mW, tt | 38.9 mW | | | 50.3 mW, not judged |
| One-quarter on-arc, mean over the axis codes and spread (tx_phases; run) | | 116.2 ps, 2.8 ps | 141.4 ps, 12.5 ps | 82.3 ps, 27.2 ps | 115.9 ps, 1.2 ps |
| Two-quarter on-arc, mean over the diagonal codes and spread (tx_phases; run) | | 224.4 ps, 0.4 ps | 260.1 ps, 2.2 ps | 198.8 ps, 6.4 ps | 221.4 ps, 0.5 ps |
| Axis against diagonal power (tx_phases; run) | +0.24 dB ideal | +1.02 dB | +1.75 dB | -2.61 dB | +1.07 dB |
| AM-PM to 12 dB back-off (tx_backoff; run) | at most 8° | 9.85°, missed | 19.3°, missed | 14.6°, missed | 5.51° |
| Array efficiency at 6 dB back-off, stretch (tx_backoff; run) | at least 20% | 23.9% | 19.9%, missed | 13.7%, missed | 25.2% |
| LO quadrature error, mean + 3σ of 20 samples (lo_mismatch; run, from the per-sample figures) | at most 5° | 3.16° | 17.8° (18 samples), missed | 16.9°, missed | 2.60° |
| Select duty at the quarter-gate inputs, 20 samples (lo_mismatch; run) | 48.5 to 51.5% in the plan | 50.7 to 58.5% | 45.3 to 99.6% | 14.3 to 73.0% | 51.8 to 56.8% |
| LO lock after supply, enable or clock (lo_startup; run) | at most 100 ns | 14.7 ns | 19.4 ns | 22.3 ns | 10.2 ns |
| Array efficiency of the drawn array alone, least of axis and diagonal (array_alone; run) | at least 30% | 46.6% | 46.7% | 48.5% | 46.5% |
| EVM of the 802.15.4 stream (evm; model, run of 9e6a94d) | at most -25 dB | -200 dB (floor) | -200 dB (floor) | -200 dB (floor) | -200 dB (floor) |
| Model against transistors, five codes at 0° (model_agreement; model and extracted, run of 9e6a94d) | at most 0.5 dB | 0.11 dB | 0.37 dB | 0.91 dB, missed | 0.07 dB |
| Decoder bench failures, unknown outputs after reset (decoder_bench; RTL, run) | 0 and 0 | 0 and 0 | | | |
| Decoder setup and hold slack, slow and fast corners, 5% derate (decoder_flow; routed, run) | at least 0 ns | 10.92 ns, 0.179 ns | | | |
| Decoder detailed-route violations (decoder_flow; run) | 0 | 0 | | | |

Typical transistors at 1.08 V, whole circuit with the extracted array ("1.08 V" above):

| Figure (bench) | Limit | 85 °C | -40 °C |
|---|---|---|---|
| Good phases of eight (tx_phases) | at least 8 | 8 | 8 |
| Output power, least of eight phases (tx_phases) | at least 0 dBm | 0.84 dBm | 0.74 dBm |
| Array efficiency, least of eight phases (tx_phases) | at least 30% | 45.3% | 47.5% |
| Output-phase error without mismatch (tx_phases) | at most 5° | 4.54° | 4.55° |
| Array efficiency of the drawn array alone (array_alone; run) | at least 30% | 46.3% | 48.0% |

The quarter is formed at each slice's last gate, so it reaches the switch at every corner on the extracted
array, and every full code gives its phase at every corner. These rows are not met (`signoff/pending` lists
them with their reasons, and `doc/design_notes.rst` the failures and attempts behind them):

- AM-PM misses at tt (9.85° against 8°), ss_hot and ss_cold. At code 8 the few switching slices move their
  charge against the many held ones during the switch-gate ramp, and a switch large enough for 8° with
  select drivers strong enough for the phase error at 1.08 V needs more than the 40 mW of supply at tt,
  whether the quarter gate drives the switch or a tapered driver follows it.
- At 1.08 V with slow transistors (ss_hot and ss_cold) the selects leave 50% duty far behind, so output power,
  phase error, the LO quadrature error and the model's agreement miss there. The select path turns each point
  of duty error at its tree leaf into several at the quarter gate, and widening its slow stages did not meet
  both slow corners within the supply at tt. In 2 of 20 mismatch samples at
  ss_hot one select of one slice never toggles, so signoff gives the LO quadrature row no figure, and its
  figures above are the mean plus three sigma of the per-sample figures that the bench printed.
- The phase error with the LO-path quadrature error added, the specification's row, misses at tt (2.62° and
  3.16° add to 5.78°) and is met at ff_cold only.
- The model misses its agreement with the transistors at ss_cold (0.91 dB), so the EVM figure at ss_cold comes
  from a model that does not hold there. The model's parameters are the same for every quarter, so it cannot
  show the quarter-to-quarter spread of the axis codes that the select duty gives at ss_cold.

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
(the drawn array alone, with DRC, LVS, extraction and its own bench). On 8 cores the fresh-clone `.ci/run` of commit 36bed1c took 4166 s, against an aim of 30
minutes. Runs that are not part of CI are make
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
