# ISELDA: 8-bit voltage-output DAC macro on IHP SG13G2.
# Build from source, run the benches, sign off. `make help` lists the targets.

SHELL := /bin/bash
# The Python packages that the project imports (requirements.txt) live in a virtual environment under build/,
# made by the first target that needs it: on a machine with the EDA tools and the kit, `make typ` and `make test`
# are the whole set-up. Its bin/ comes first on PATH, so the sign-off's command benches (python3 -m iselda.X) run
# in it too. BASE_PYTHON is the python3 found before that; the environment sees its packages and adds what is
# missing.
BASE_PYTHON := $(shell command -v python3)
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES := iselda_ladder iselda_lsup iselda_lsdn iselda_bias iselda_buf iselda_trimdac
SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/%.spice)
CODES ?= 0,255,0,128
# each sign-off configuration; a NAME.limits.toml is the locked table that a configuration includes, not one itself
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help all venv netlist schematics tables logic typ corners mc test clean layout lvs pex rules
help:
	@echo "make venv      the Python packages of requirements.txt in build/venv (made by every target that needs them)"
	@echo "make netlist   xschem schematics (the ladder's and the trim DAC's typed out from xschem/src) netlisted into build/"
	@echo "make tables    sg13_hv gm/ID tables (build/tables/*.csv, doc/plots/gmid_*.png)"
	@echo "make logic     the calibration logic for d_cosim (build/iselda_cal.vvp) and its Icarus bench around the model"
	@echo "make typ CODES=0,255,0,128   whole circuit with its logic at typical"
	@echo "make corners   that run at the five corners, no mismatch: doc/runs/corners.md"
	@echo "make mc SEEDS=30 [CORNER=tt,ss_cold,...] [JOBS=2]   and over fixed mismatch seeds: doc/runs/mc.md"
	@echo "make test      pytest, then signoff run on each configuration in signoff/"
	@echo "make cost      core-seconds a bench or check of the last signoff run of each configuration (iselda/cicost.py)"
	@echo "make layout    every drawn cell (layout/CELL.py: core, ladder, lsup, lsdn, bias) into build/gds/iselda_CELL.gds"
	@echo "make lvs       DRC and LVS of every drawn cell (signoff/core.toml, ladder.toml, lsup.toml, lsdn.toml, bias.toml)"
	@echo "make pex       every drawn cell extracted (build/extracted/CELL.spice); the core's with its n-wells' junctions"
	@echo "               (layout/wells.py): build/pex/iselda_core.spice, what the benches simulate"
	@echo "make rules     the project's own LU.b, wide-metal spacing and net-aware NW.b1 counts on every drawn cell (layout/rules.py)"
	@echo "make datasheet the datasheet's curves (doc/plots) from its runs (doc/datasheet.toml, build/signoff/datasheet), outside CI"
	@echo "make crossings each block's shortest bench at the crossings x1..x4 (crossings/crossings.toml), outside CI"
	@echo "make model     the real-number model's bench at the five corners (two jobs); each corner's parameters in"
	@echo "               build/signoff/model/spec/model/CORNER/params.svh (and params.txt)"
	@echo "               (python3 -m iselda.model params OUTDIR: the same block runs at typical, extracted core, and the"
	@echo "               comparator's decision at the five corners, the longest kept: what make logic uses)"
	@echo "make flow      iselda_cal through the kit's stock OpenROAD flow into build/flow (doc/flow.md); make flow-plot"
	@echo "               draws doc/plots/flow_layout.png from its 6_final.gds"
	@echo "make transfer  the model's 256-code transfer at each corner's parameters (doc/runs/transfer.md), outside CI"
	@echo "make calibration [SIGMA_MV=..]  at tt and ff_hot, 1,000 offsets of pre-trim sigma SIGMA_MV (default: the upper end"
	@echo "               of doc/runs/spread.md's interval) calibrated on the model beside the trim bench's 30 seeds"
	@echo "               (doc/runs/calibration.md), outside CI"
	@echo "make spread    the pre-trim offset's sigma over 200 dice at tt and at the corner of the largest spread, with its"
	@echo "               95 % interval (doc/runs/spread.md; its sigma_upper_mv is SIGMA_UPPER_MV), outside CI"

all: netlist logic

$(VENV)/ready: requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "no python3 on PATH"; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(VENV)/ready

schematics: $(SCHEMATICS)
netlist: $(VENV)/ready $(NETLISTS) build/iselda_core.spice

# The ladder is regular: its subcircuit is typed out by tools/ladder_gen.py.
xschem/src/iselda_ladder.cir: tools/ladder_gen.py | $(VENV)/ready
	$(PYTHON) tools/ladder_gen.py $@

# The irregular leaves (iselda_buf, iselda_bias, iselda_lsup, iselda_lsdn) are drawn by hand in xschem:
# xschem/CELL.sch is their source. The two regular arrays, the ladder and the trim DAC, are typed out by
# tools/spice2sch.py from their subcircuits in xschem/src; their schematics are generated.
TYPED := iselda_ladder iselda_trimdac
$(TYPED:%=xschem/%.sch): xschem/%.sch: xschem/src/%.cir tools/spice2sch.py | $(VENV)/ready
	$(PYTHON) tools/spice2sch.py $< $@

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* is cut short"; rm -f $@; exit 1; }

# The calibration logic: build/iselda_cal.vvp, the module alone, for d_cosim in bench/full.sp (its timescale
# sets the Icarus tick); then its self-checking bench around the real-number model with the reset test
# (tests/logic/tb_iselda_cal.sv: prints failures and reset_unknowns, exits non-zero on a failure). The model's
# parameters come from block runs of the transistors at the typical corner (iselda/model.py params: the
# drawn core extracted, 27 C, 3.3 V), its decision time from the decision run at each of the five locked corners
# (the longest), remade when a netlist, the model's bench or the corners change.
MODEL_TT := build/model/tt/params.svh
LEAF_PEX := build/extracted/iselda_ladder.spice build/extracted/iselda_lsup.spice build/extracted/iselda_lsdn.spice \
  build/extracted/iselda_bias.spice
$(MODEL_TT): iselda/model.py $(NETLISTS) build/pex/iselda_core.spice $(LEAF_PEX) bench/fixture.inc signoff/iselda.limits.toml \
  signoff/iselda.toml | $(VENV)/ready
	$(PYTHON) -m iselda.model params $(dir $@)

# logic-run prints the bench's counts and fails only when the bench cannot run (bench logic reads the counts);
# logic fails too when a count is not 0.
.PHONY: logic logic-run
logic-run: $(MODEL_TT)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o build/iselda_cal.vvp rtl/iselda_cal.sv
	iverilog -g2012 -Wall -I $(dir $(MODEL_TT)) -o build/logic/tb_iselda_cal.vvp rtl/iselda_cal.sv model/iselda_rnm.sv \
	  tests/logic/tb_iselda_cal.sv
	vvp -n build/logic/tb_iselda_cal.vvp > build/logic/tb_iselda_cal.log; status=$$?; cat build/logic/tb_iselda_cal.log; exit $$status

logic: logic-run
	@grep -qx "failures = 0" build/logic/tb_iselda_cal.log && grep -qx "reset_unknowns = 0" build/logic/tb_iselda_cal.log \
	  || { echo "logic: the bench around the model failed (build/logic/tb_iselda_cal.log)"; exit 1; }

# The whole circuit with its logic at typical (bench/full.sp outside sign-off), the codes from CODES.
typ: $(VENV)/ready netlist logic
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
comma := ,
empty :=
space := $(empty) $(empty)
SEEDS ?= 30
CORNER ?= $(ALL_CORNERS)
JOBS ?= 2

corners: netlist logic layout pex
	status=0; signoff sim signoff/iselda.toml full --corner $(ALL_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/signoff/corners || status=$$?; \
	$(PYTHON) -m iselda.runtable build/signoff/corners doc/runs/corners.md --command "make corners" && exit $$status

mc: netlist logic layout pex
	status=0; signoff sim signoff/iselda.toml full --corner $(CORNER) --samples $(SEEDS) -j $(JOBS) \
	  --out build/signoff/mc || status=$$?; \
	$(PYTHON) -m iselda.runtable build/signoff/mc doc/runs/mc.md --command "make mc SEEDS=$(SEEDS) CORNER=$(CORNER)" && exit $$status

# The project's tests, then the sign-off of each configuration. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
# means that all that failed stands in signoff/pending.
test: $(VENV)/ready netlist logic layout pex
	$(PYTHON) -m pytest -q
	set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build

# The sign-off's cost: core-seconds a bench or check of the last signoff run of each configuration, from its run
# folders' times (iselda/cicost.py); CI prints it last.
.PHONY: cost
cost: $(VENV)/ready
	$(PYTHON) -m iselda.cicost $(CONFIGS:signoff/%.toml=build/signoff/%)

# gm/ID tables of the sg13_hv devices (tools/tables.py): CSV in build/tables, one PNG a device in doc/plots.
tables: $(VENV)/ready
	$(PYTHON) tools/tables.py build/tables doc/plots

# The drawn core: its schematic for LVS is iselda_core with its two leaves in one netlist.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
build/iselda_core.spice: build/iselda_buf.spice build/iselda_trimdac.spice spice/iselda_core.spice
	cat $^ > $@

# Every drawn cell: layout/NAME.py draws iselda_NAME (layout/draw.py holds the shared drawing helpers); its
# configuration signoff/NAME.toml (kind analog) checks it. The ladder's script reads its devices' sizes from the
# ladder's netlist.
DRAWN := core ladder lsup lsdn bias
GDS := $(DRAWN:%=build/gds/iselda_%.gds)
layout: $(GDS)
build/gds/iselda_%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/$*.py -rd out=$@
build/gds/iselda_ladder.gds: build/iselda_ladder.spice

lvs: layout netlist
	set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs; done

# The drawn core as the benches simulate it (design review H3, doc/sizing.md): signoff's extraction (Magic, wiring
# capacitance only, from signoff/core.toml) with each n-well's junction to the substrate added by layout/wells.py,
# a fixed capacitor from the kit's figures over the well's reverse bias range: TAIL's its settled levels at codes 0
# and 255 at tt (1.08 and 2.35 V; the other corners' ranges, 0.94 .. 2.46 V, move the capacitor by -1.7 .. +2.3 %),
# VDDA's the corners' supplies. signoff/iselda.toml names build/pex/iselda_core.spice as the core's extraction,
# and iselda/model.py simulates it.
WELL_BIAS := --bias xbuf_tail=1.08:2.35 --bias VDDA=3.0:3.6
pex: build/pex/iselda_core.spice $(LEAF_PEX)
build/extracted/iselda_core.spice: build/gds/iselda_core.gds build/iselda_core.spice signoff/core.toml
	signoff extract signoff/core.toml iselda_core
# the leaves: signoff's own extraction, which signoff/iselda.toml's runs make again for themselves (every n-well of
# a leaf is on a supply, VDDA or VDDL, so its junction is a capacitor between a supply and VSS that no bench sees)
build/extracted/iselda_%.spice: build/gds/iselda_%.gds build/iselda_%.spice signoff/%.toml
	signoff extract signoff/$*.toml iselda_$*
build/pex/iselda_core.spice: build/extracted/iselda_core.spice build/gds/iselda_core.gds layout/wells.py layout/rules.py \
  | $(VENV)/ready
	$(PYTHON) layout/wells.py build/gds/iselda_core.gds build/extracted/iselda_core.spice $@ $(WELL_BIAS)

rules: $(VENV)/ready layout
	set -e; for gds in $(GDS); do echo "== $$gds"; $(PYTHON) layout/rules.py $$gds; done
# The crossings (crossings/crossings.toml, outside signoff/ so that CI does not run it): each block's shortest
# bench once, nominal (no mismatch), at the crossing corners x1..x4 and at the other temperature end of x3 and
# x4 (x3c, x4h); two cores, one run folder a crossing (build/signoff/crossings/X), about 22 minutes in all.
# Results are recorded in doc/crossings.md.
CROSSINGS ?= x1 x2 x3 x4 x3c x4h
CROSS_BENCHES ?= shifter trimstep loop headroom decide settle trim dnl idd
.PHONY: crossings
crossings: netlist logic layout pex
	@mkdir -p build/signoff/crossings
	set -o pipefail; rc=0; for x in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $$x --samples 0 -j 2 \
	    --out build/signoff/crossings/$$x 2>&1 | tee build/signoff/crossings/$$x.log || rc=1; done; exit $$rc

# The calibration logic through the kit's stock OpenROAD flow (flow/config.mk, flow/iselda_cal.sdc): a clean run
# in build/flow with two cores each time, so that the flow bench (iselda/flowcheck.py) reads this sources' run.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_MAKE := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
  WORK_HOME=$(FLOW_WORK) ISELDA_ROOT=$(CURDIR) NUM_CORES=2
.PHONY: flow flow-plot
flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; echo "flow failed: $(FLOW_WORK)/flow.log"; exit 1; }
	@echo "flow done: $(FLOW_WORK)/results/ihp-sg13g2/iselda_cal/base/6_final.odb"

# The routed block's picture for the docs (doc/plots/flow_layout.png) from the last make flow's 6_final.gds.
PYTHON_EXE ?= python3
flow-plot:
	FLOW_HOME=$(FLOW_HOME) $(PYTHON_EXE) flow/plot.py

# The datasheet's curves (doc/datasheet.md): the benches they need through signoff, one run folder a bench set
# under build/signoff/datasheet (and the typical figures of the other benches, for the datasheet's table), two
# cores, then iselda/plots.py draws doc/plots/*.png from them and make typ's
# run is copied to doc/plots/typ.png. Outside CI; about 10 minutes. doc/datasheet.toml (outside signoff/) is
# signoff/iselda.toml with the noise and psrr benches added. A failed run stops the target.
DATASHEET := build/signoff/datasheet
DS_SIM := signoff sim doc/datasheet.toml
.PHONY: datasheet
datasheet: netlist logic layout pex
	@mkdir -p $(DATASHEET)
	$(DS_SIM) dnl --corner tt --samples 2 -j 2 --out $(DATASHEET)/dnl
	$(DS_SIM) settle --corner tt,ss_hot -j 2 --out $(DATASHEET)/settle
	$(DS_SIM) loop --corner $(ALL_CORNERS) -j 2 --out $(DATASHEET)/loop
	$(DS_SIM) trimstep --corner tt,ss_hot,ff_cold -j 2 --out $(DATASHEET)/trimstep
	$(DS_SIM) trim --corner tt --samples 30 -j 2 --out $(DATASHEET)/trim
	$(DS_SIM) noise psrr --corner tt -j 2 --out $(DATASHEET)/estimates
	$(DS_SIM) headroom idd decide shifter full --corner tt --samples 0 -j 2 --out $(DATASHEET)/typical
	$(PYTHON) -m iselda.plots $(DATASHEET) doc/plots
	$(MAKE) typ CODES=0,255,0,128
	cp build/typ.png doc/plots/typ.png

# The real-number model (model/iselda_rnm.sv) and its bench `model` (iselda/model.py) at the five corners: block
# runs (the code path to the ladder level, the core's loop, step, trip and decision) give the model's
# parameters, the model and the transistors settle bench/settle.sp's step, and settle_err_pct compares them. One run folder, two jobs; each corner's parameters stay in
# build/signoff/model/spec/model/CORNER/params.svh (and params.txt) for a later target to include.
.PHONY: model
model: netlist layout pex
	signoff sim signoff/iselda.toml model --corner $(ALL_CORNERS) -j 2 --out build/signoff/model

# Records on the real-number model, too long for CI (iselda/records.py), each under doc/runs with its plot in
# doc/plots. make transfer, after make model (whose five corners' parameters it reads): at each corner the model
# with that corner's parameters calibrated and stepped through the 256 codes (model/tb_transfer.sv).
# make calibration, at tt and ff_hot (CAL_CORNERS): the pre-trim offsets and the offsets after the trim bench's
# search of 30 mismatch seeds of the transistors (bench trim, extracted core) and the model's parameters from a
# nominal run of bench model at each corner; then 1,000 offsets a corner drawn with seed 2026 from the measured
# mean and the sigma SIGMA_MV, each calibrated by iselda_cal on the model (model/tb_calibration.sv), the model's
# residual beside the trim bench's. SIGMA_MV is the pre-trim sigma in mV: by default the upper end of the 95 %
# interval of the sigma measured on 200 dice (make spread, doc/runs/spread.md's sigma_upper_mv), the sigma that
# the trim-range budget also takes; the target stops when the record gives none.
MODEL_RUN := build/signoff/model/spec/model
CAL_RUN := build/signoff/calibration
CAL_CORNERS := tt ff_hot
SIGMA_MV ?= $(SIGMA_UPPER_MV)
.PHONY: transfer calibration
transfer: $(VENV)/ready
	@for c in $(subst $(comma), ,$(ALL_CORNERS)); do test -f $(MODEL_RUN)/$$c/params.svh || \
	  { echo "no $(MODEL_RUN)/$$c/params.svh: run make model first"; exit 1; }; done
	$(PYTHON) -m iselda.records transfer doc/runs/transfer.md doc/plots/model_transfer.png \
	  $(foreach c,$(subst $(comma), ,$(ALL_CORNERS)),$(c)=$(MODEL_RUN)/$(c)) --command "make transfer"
calibration: netlist layout pex
	@test -n "$(SIGMA_MV)" || { echo "make calibration: no SIGMA_MV (doc/runs/spread.md gives no sigma_upper_mv)"; exit 1; }
	signoff sim signoff/iselda.toml trim --corner $(subst $(space),$(comma),$(CAL_CORNERS)) --samples 30 -j 2 \
	  --out $(CAL_RUN)/trim
	signoff sim signoff/iselda.toml model --corner $(subst $(space),$(comma),$(CAL_CORNERS)) -j 2 --out $(CAL_RUN)/model
	$(PYTHON) -m iselda.records calibration doc/runs/calibration.md doc/plots/cal_residual.png --sigma-mv $(SIGMA_MV) \
	  $(foreach c,$(CAL_CORNERS),$(c)=$(CAL_RUN)/trim/spec/trim:$(CAL_RUN)/model/spec/model/$(c)) --count 1000 \
	  --seed 2026 --command "make calibration SIGMA_MV=$(SIGMA_MV)"

# The pre-trim offset's spread (iselda/spread.py, doc/runs/spread.md), outside CI: 550 runs of bench trim (the
# extracted core, about 12 s a die), 36 minutes on three cores of a shared machine (2026-12-26). First a screen,
# seeds 1-SPREAD_SCREEN at the five corners: a seed's offset moves little between corners, so the ratio of the
# corners' sigmas over the same seeds is close, and the corner of the largest sigma is picked. Then seeds 1-SPREAD_SEEDS at tt and at that
# corner (once when it is tt). The record is written also when a run fails a row, and the target then exits
# with signoff's status; it fails when a run printed no pre-trim offset.
# SIGMA_UPPER_MV: the record's sigma_upper_mv, the larger upper end of the two 95 % intervals of sigma (empty,
# with the reason on stderr, when the record is missing or garbled).
SPREAD := build/signoff/spread
SPREAD_SEEDS ?= 200
SPREAD_SCREEN ?= 30
SPREAD_SIM := signoff sim signoff/iselda.toml trim -j 3
SIGMA_UPPER_MV = $(shell $(PYTHON) -m iselda.spread upper doc/runs/spread.md)
.PHONY: spread
spread: netlist layout pex
	rm -rf $(SPREAD)
	status=0; $(SPREAD_SIM) --corner $(ALL_CORNERS) --samples $(SPREAD_SCREEN) --out $(SPREAD)/screen || status=$$?; \
	$(SPREAD_SIM) --corner tt --samples $(SPREAD_SEEDS) --out $(SPREAD)/tt || status=$$?; \
	corner=$$($(PYTHON) -m iselda.spread pick $(SPREAD)/screen/spec/trim) || exit 1; runs=$(SPREAD)/tt/spec/trim; \
	if [ "$$corner" != tt ]; then \
	  $(SPREAD_SIM) --corner $$corner --samples $(SPREAD_SEEDS) --out $(SPREAD)/wide || status=$$?; \
	  runs="$$runs $(SPREAD)/wide/spec/trim"; fi; \
	$(PYTHON) -m iselda.spread record doc/runs/spread.md --screen $(SPREAD)/screen/spec/trim --runs $$runs \
	  --min-count $(SPREAD_SEEDS) --command "make spread SPREAD_SEEDS=$(SPREAD_SEEDS) SPREAD_SCREEN=$(SPREAD_SCREEN)" \
	  && exit $$status
