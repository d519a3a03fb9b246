# gayal-quad

CONFIG := signoff/gayal_quad.toml
CORNER ?= tt

.PHONY: all deps netlists test tx_phases bench signoff clean crossed power_split no_clock slice_check slice_decode plots harmonics

all: netlists test

deps:
	bash scripts/install_deps.sh

# Regenerate the top level and the bench code schedules
netlists:
	tclsh scripts/gen_netlists.tcl

test: deps
	tclsh tests/all.tcl

# Whole circuit at full code, eight phases, one corner
tx_phases: deps netlists layout
	signoff sim $(CONFIG) tx_phases --corner $(CORNER)

# Any bench at one corner: make bench BENCH=lo_startup CORNER=ss_cold
bench: deps netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps netlists layout
	signoff run $(CONFIG)

clean:
	rm -rf build spec

# Slice array layout from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout_png

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/slice_array.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep "^slice_array:" build/layout/magic.log
	@test -s build/layout/slice_array.gds

layout_png: layout
	$(PYTHON_EXE) layout/slice_array_png.py build/layout/slice_array.gds doc/slice_array_layout.png

# Quarter-gate arcs of four code classes on one group, schematic: make slice_check CORNER=ss_hot
slice_check: deps
	tclsh benches/dev/slice_check.tcl $(CORNER)

# Selects of all sixteen code combinations and of EN low, schematic
slice_decode: deps
	tclsh benches/dev/slice_decode.tcl $(CORNER)

# Shortest block benches at the crossed corners, outside CI
crossed: deps netlists
	bash scripts/crossed.sh

# Supply power of each block group at full code, typical corner
power_split: deps netlists
	tclsh benches/dev/run.tcl tt benches/dev/power_split.sp
	tclsh benches/dev/run.tcl tt benches/dev/power_split.sp n1=22 n4=22

# Divider free-running with EN high and no clock, schematic
no_clock: deps netlists
	tclsh benches/dev/run.tcl $(CORNER) benches/dev/no_clock.sp

# Datasheet curves from runs of tx_backoff and tx_phases: make plots BACKOFF=DIR PHASES=DIR LABEL="..."
plots:
	test -x build/venv/bin/python || { python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib; }
	build/venv/bin/python scripts/datasheet_plots.py --backoff $(BACKOFF)/post.log --backoff-label "$(LABEL)" \
		--phases $(PHASES)/post.log --phases-label "$(LABEL)"

# Harmonics at the load for each full code of a tx_phases run: make harmonics RUN=build/.../tx_phases/tt
harmonics:
	tclsh benches/dev/harmonics.tcl $(RUN)
