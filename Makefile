# ISELDA: 8-bit voltage-output DAC macro on IHP SG13G2.
# Build from source, run the benches, sign off. `make help` lists the targets.

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES := iselda_ladder iselda_lsup iselda_lsdn iselda_bias iselda_buf iselda_trimdac
SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/%.spice)
CODES ?= 0,255,0,128
# each sign-off configuration; a NAME.limits.toml is the locked table that a configuration includes, not one itself
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help all netlist schematics tables logic typ corners mc test clean layout lvs pex rules
help:
	@echo "make netlist   xschem schematics (the ladder's and the trim DAC's typed out from xschem/src) netlisted into build/"
	@echo "make tables    sg13_hv gm/ID tables (build/tables/*.csv, doc/plots/gmid_*.png)"
	@echo "make logic     the calibration logic for d_cosim (build/iselda_cal.vvp) and its Icarus bench"
	@echo "make typ CODES=0,255,0,128   whole circuit with its logic at typical"
	@echo "make corners   that run at the five corners, no mismatch: doc/runs/corners.md"
	@echo "make mc SEEDS=30 [CORNER=tt,ss_cold,...] [JOBS=2]   and over fixed mismatch seeds: doc/runs/mc.md"
	@echo "make test      pytest, then signoff run on each configuration in signoff/"
	@echo "make layout    the drawn core iselda_core (layout/core.py) into build/gds/iselda_core.gds"
	@echo "make lvs       DRC and LVS of the drawn core (signoff/core.toml)"
	@echo "make pex       the drawn core extracted into build/extracted/iselda_core.spice"
	@echo "make rules     the project's own LU.b and wide-metal spacing counts on the drawn core (layout/rules.py)"
	@echo "make crossings each block's shortest bench at the crossings x1..x4 (crossings/crossings.toml), outside CI"

all: netlist logic

schematics: $(SCHEMATICS)
netlist: $(NETLISTS) build/iselda_core.spice

# The ladder is regular: its subcircuit is typed out by tools/ladder_gen.py.
xschem/src/iselda_ladder.cir: tools/ladder_gen.py
	$(PYTHON) tools/ladder_gen.py $@

# The irregular leaves (iselda_buf, iselda_bias, iselda_lsup, iselda_lsdn) are drawn by hand in xschem:
# xschem/CELL.sch is their source. The two regular arrays, the ladder and the trim DAC, are typed out by
# tools/spice2sch.py from their subcircuits in xschem/src; their schematics are generated.
TYPED := iselda_ladder iselda_trimdac
$(TYPED:%=xschem/%.sch): xschem/%.sch: xschem/src/%.cir tools/spice2sch.py
	$(PYTHON) tools/spice2sch.py $< $@

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* is cut short"; rm -f $@; exit 1; }

# The calibration logic: build/iselda_cal.vvp, the module alone, for d_cosim in bench/full.sp (its timescale
# sets the Icarus tick); then the self-checking bench and reset test (prints failures and reset_unknowns,
# exits non-zero on a failure).
logic:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o build/iselda_cal.vvp rtl/iselda_cal.sv
	iverilog -g2012 -Wall -o build/logic/tb_iselda_cal.vvp rtl/iselda_cal.sv tests/logic/tb_iselda_cal.sv
	vvp -n build/logic/tb_iselda_cal.vvp

# The whole circuit with its logic at typical (bench/full.sp outside sign-off), the codes from CODES.
typ: netlist logic
	$(PYTHON) -m iselda.typ $(CODES)

# Recorded whole-circuit runs (the specification's make corners and make mc SEEDS=30): bench full
# (bench/full.sp: reset, calibration, codes 0, 255, 0, 128, with iselda_cal in d_cosim) through signoff, each
# target into its own run folder and a table in doc/runs/ (iselda/runtable.py: corner, seed, code_err_lsb,
# offset_mv, trim_code, done_us, unknowns, with signoff's own table of the rows). The table is written
# also when a run fails, and the target then exits with signoff's status. The core is extracted where
# signoff/iselda.toml gives it a layout, else schematic; the table says which.
# corners: the row function_nominal at the five corners, no mismatch (--samples 0 leaves the sampled rows out).
# mc: every row of bench full with SEEDS mismatch seeds (2 or more) at the corners in CORNER, and the
# nominal run of each corner.
ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
SEEDS ?= 30
CORNER ?= $(ALL_CORNERS)
JOBS ?= 2

corners: netlist logic layout
	status=0; signoff sim signoff/iselda.toml full --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/signoff/corners || status=$$?; \
	$(PYTHON) -m iselda.runtable build/signoff/corners doc/runs/corners.md --command "make corners" && exit $$status

mc: netlist logic layout
	status=0; signoff sim signoff/iselda.toml full --corner $(CORNER) --samples $(SEEDS) -j $(JOBS) \
	  --out build/signoff/mc || status=$$?; \
	$(PYTHON) -m iselda.runtable build/signoff/mc doc/runs/mc.md --command "make mc SEEDS=$(SEEDS) CORNER=$(CORNER)" && exit $$status

# The project's tests, then the sign-off of each configuration. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
# means that all that failed stands in signoff/pending.
test: netlist logic layout
	$(PYTHON) -m pytest -q
	set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build

# gm/ID tables of the sg13_hv devices (tools/tables.py): CSV in build/tables, one PNG a device in doc/plots.
tables:
	$(PYTHON) tools/tables.py build/tables doc/plots

# The drawn core: its schematic for LVS is iselda_core with its two leaves in one netlist.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
build/iselda_core.spice: build/iselda_buf.spice build/iselda_trimdac.spice spice/iselda_core.spice
	cat $^ > $@

layout: build/gds/iselda_core.gds
build/gds/iselda_core.gds: layout/core.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/core.py -rd out=$@

lvs: layout build/iselda_core.spice
	signoff run signoff/core.toml --only drc,lvs

pex: layout build/iselda_core.spice
	signoff extract signoff/core.toml iselda_core

rules: layout
	$(PYTHON) layout/rules.py build/gds/iselda_core.gds
# The crossings (crossings/crossings.toml, outside signoff/ so that CI does not run it): each block's shortest
# bench once, nominal (no mismatch), at the crossing corners x1..x4 and at the other temperature end of x3 and
# x4 (x3c, x4h); two cores, one run folder a crossing (build/signoff/crossings/X), about 22 minutes in all.
# Results are recorded in doc/crossings.md.
CROSSINGS ?= x1 x2 x3 x4 x3c x4h
CROSS_BENCHES ?= shifter trimstep loop headroom decide settle trim dnl idd
.PHONY: crossings
crossings: netlist logic layout
	@mkdir -p build/signoff/crossings
	set -o pipefail; rc=0; for x in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $$x --samples 0 -j 2 \
	    --out build/signoff/crossings/$$x 2>&1 | tee build/signoff/crossings/$$x.log || rc=1; done; exit $$rc
