# ----------------------------------------------------------------------------
# Makefile
# Build, simulation and sign-off targets of betsar
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := bias refbuf bootstrap comparator cdac
NETLISTS   := $(CELLS:%=build/cells/%.spice)
CONFIG     := signoff/betsar.toml
CORNERS    := tt,slow,fast
BLOCK_BENCHES := bias_startup refbuf_loop refbuf_kick comp_offset comp_noise bootstrap_track cdac_settle top_reset powerup
# A transistor-logic job takes about 3.2 GB and a co-simulated one 0.6 GB. Five
# benches at once, with two jobs in each conversion bench, stay within 16 GB and
# keep to about eight ngspice runs on eight cores.
SIGNOFF_JOBS := 5

.PHONY: all build netlists logic layout extracted typ corners blocks crossings refbuf-offset test unit lock signoff extract model sweep-fs histogram sine clean

all: build

build: netlists logic layout extracted

# ---------------------------------------------------------------- netlists
# xschem needs a ~/.xschem folder, and HOME may be empty in CI.
build/xhome/.xschem:
	mkdir -p $@

build/cells/cdac.spice: cells/cdac_group.sch cells/cdac_group.sym cells/cdac_term.sch cells/cdac_term.sym

build/cells/%.spice: cells/%.sch | build/xhome/.xschem
	mkdir -p build/cells
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(CURDIR)/build/cells -N $*.spice $<
	test -s $@

netlists: $(NETLISTS)

# ---------------------------------------------------------------- logic
build/logic/sar_ctrl.json build/logic/sar_ctrl.v &: rtl/sar_ctrl.sv flow/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c flow/synth.tcl -l build/logic/synth.log

build/logic/sar_ctrl.spice: build/logic/sar_ctrl.json tools/yosys_to_spice.py
	$(PYTHON) tools/yosys_to_spice.py build/logic/sar_ctrl.json $@

logic: build/logic/sar_ctrl.spice build/logic/sar_ctrl.v

# ---------------------------------------------------------------- layout
# Magic draws each cell from its own script, which takes the GDS path from
# the cell's name in capitals with _GDS (CDAC_GDS, COMPARATOR_GDS), and its
# settings and units from layout/common.tcl; a Tcl error stops it before the
# GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELL    ?= cdac
DRAWN   := cdac comparator

build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	$(shell echo $* | tr a-z A-Z)_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	grep -q '^$*: wrote' build/layout/$*.log || { tail -20 build/layout/$*.log; rm -f $@; exit 1; }

layout: $(DRAWN:%=build/layout/%.gds)

# The converter's benches simulate the extracted array with the fingers of each
# transistor merged, which leaves its devices and capacitance as extracted.
# The comparator's fingers are single devices already and need no merge.
build/extracted/%.spice: build/layout/%.gds build/cells/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	test -s $@

build/extracted/cdac_merged.spice: build/extracted/cdac.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

extracted: build/extracted/cdac_merged.spice build/extracted/comparator.spice

# ---------------------------------------------------------------- simulation
typ: build
	signoff sim $(CONFIG) conversion --corner tt --out build/typ

corners: build
	signoff sim $(CONFIG) conversion --corner $(CORNERS) -j 3 --out build/corners

blocks: build
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner $(CORNERS) -j 4 --out build/blocks

# Block benches at the four crossing corners, and the buffer offset spread for
# the datasheet. Both run by hand only, never in CI.
crossings: build
	signoff sim benches/crossings.toml $(BLOCK_BENCHES) -j 2 --out build/crossings

refbuf-offset: build
	signoff sim benches/refbuf_offset.toml refbuf_offset --samples 30 -j 2 --out build/refbuf_offset

# ---------------------------------------------------------------- tests and sign-off
lock:
	rsync -rl --exclude pending ../shared/lock/ .

unit: logic
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

# The configurations of the array and the comparator run while the converter's
# is under way, at a lower priority than the converter's longest jobs, and the
# converter's log follows, so that its verdict is the last line.
test: build unit
	@echo "Open items of the sign-off (signoff/pending):"
	@grep -v '^#' signoff/pending
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG) > build/signoff-betsar.log 2>&1 & converter=$$!; \
	nice -n 5 signoff run -j 2 signoff/cdac.toml; array=$$?; \
	nice -n 5 signoff run -j 2 signoff/comparator.toml; comparator=$$?; \
	tail -n +1 -f --pid=$$converter build/signoff-betsar.log; \
	wait $$converter; status=$$?; \
	test $$array -eq 0 && test $$comparator -eq 0 && test $$status -eq 0

# ---------------------------------------------------------------- extraction
# Draw, check (DRC and LVS) and extract a drawn cell: build/extracted/CELL.spice
extract: build/layout/$(CELL).gds build/cells/$(CELL).spice
	signoff run signoff/$(CELL).toml --only drc,lvs
	signoff extract signoff/$(CELL).toml $(CELL)

# ---------------------------------------------------------------- model
# Each target is one command bench of benches/model.toml at one corner, so
# that signoff writes the header and netlist of the model's block runs. The
# records and plots stay in the run folder under build/model/.
MODEL_CONFIG := benches/model.toml
CORNER       ?= tt

model: build
	@test -n "$(FS)" && test -n "$(FIN)" || { echo "make model: give the rate and input, FS=<S/s> FIN=<Hz>" >&2; exit 1; }
	BETSAR_FS='$(FS)' BETSAR_FIN='$(FIN)' signoff sim $(MODEL_CONFIG) model_spectrum --corner $(CORNER) --out build/model/spectrum

sweep-fs: build
	signoff sim $(MODEL_CONFIG) model_sweep_fs --corner $(CORNER) --out build/model/sweep_fs

histogram: build
	signoff sim $(MODEL_CONFIG) model_histogram --corner $(CORNER) --out build/model/histogram

# ---------------------------------------------------------------- sine record
# At least 128 samples of a near-Nyquist sine on the whole converter, against
# the model on the same samples, at one corner (CORNER, tt unless given). The
# bench runs three ngspice jobs at once, takes about an hour of CPU time a
# corner and is never run in CI.
sine: build
	signoff sim benches/sine.toml sine --corner $(CORNER) --out build/sine/$(CORNER)

clean:
	rm -rf build
