# Inverter gm-C anti-alias filter

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := gm_unit cm_load cap_bank range_driver tune_opamp rail_pass bias
NETLIST_DIR := build/netlist
NETLISTS := $(patsubst xschem/%.sch,$(NETLIST_DIR)/%.spice,$(wildcard $(CELLS:%=xschem/%.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: block all netlists sim-tt test signoff refcentre railstep clean layout layout-png
all: netlists

netlists: $(NETLISTS)

# Netlist a leaf through a one-instance wrapper, so its .subckt line carries
# the symbol's parameters, then keep that .subckt alone. xschem exits 10 after
# a complete hierarchical netlist, so its status is ignored and the checks
# below judge the netlist instead.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(NETLIST_DIR)/wrap $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $(NETLIST_DIR)/wrap/$*.spice
	@printf 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > $(NETLIST_DIR)/wrap/$*.sch
	@$(XSCHEM) -o $(NETLIST_DIR)/wrap -N $*.spice $(NETLIST_DIR)/wrap/$*.sch > $(NETLIST_DIR)/wrap/$*.log 2>&1 || true
	@awk 'tolower($$1)==".subckt" && $$2=="$*" {on=1} on {print} on && tolower($$1)==".ends" {exit}' $(NETLIST_DIR)/wrap/$*.spice > $@.tmp
	@grep -q '^\.ends' $@.tmp || { echo "no .subckt $* in the xschem netlist"; cat $(NETLIST_DIR)/wrap/$*.log; rm -f $@.tmp; exit 1; }
	@! grep -q 'IS MISSING' $(NETLIST_DIR)/wrap/$*.spice || { echo "xschem could not resolve a symbol of $*"; rm -f $@.tmp; exit 1; }
	@{ echo "* $* netlisted by xschem from xschem/$*.sch (generated, do not edit)"; cat $@.tmp; } > $@ && rm -f $@.tmp

# Testbench of the filter symbol. Its deck includes the filter netlist and
# the leaf netlists by paths from the project root, so ngspice runs it with
# the root on its source path.
TB_DIR := build/testbench
TB_NETLIST := $(TB_DIR)/gmc_filter_tb.spice

.PHONY: testbench testbench-sim
testbench: $(TB_NETLIST)

$(TB_NETLIST): xschem/gmc_filter_tb.sch xschem/gmc_filter.sym xschem/xschemrc spice/gmc_filter.spice
	@mkdir -p $(TB_DIR) $(HOME)/.xschem
	@echo "netlist gmc_filter_tb"
	@rm -f $@
	@$(XSCHEM) -o $(TB_DIR) -N gmc_filter_tb.spice xschem/gmc_filter_tb.sch > $(TB_DIR)/xschem.log 2>&1 || true
	@grep -q '^\.end$$' $@ 2>/dev/null || { cat $(TB_DIR)/xschem.log; echo "no complete $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem could not resolve a symbol of gmc_filter_tb"; rm -f $@; exit 1; }

# Run the testbench at tt and print its -3 dB frequency
testbench-sim: $(TB_NETLIST) netlists
	@sed "s|\$$ROOT|$(CURDIR)|; s|\$$PDK_ROOT|$(PDK_ROOT)|g" benches/spiceinit > $(TB_DIR)/.spiceinit
	@echo "ngspice gmc_filter_tb"
	@cd $(TB_DIR) && ngspice -b gmc_filter_tb.spice > run.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || grep -qi 'error' run.log || ! grep -Eq '^fc_hz += +[0-9]' run.log; then \
		cat run.log; echo "ngspice gave no cutoff, see $(TB_DIR)/run.log"; exit 1; fi; \
	grep '^fc_hz' run.log

clean:
	rm -rf build spec

# Run one block bench at tt in its own folder: make block BENCH=gm_unit_gm
block: netlists
	@mkdir -p build/run/$(BENCH)
	@sed "s|\$$ROOT|$(CURDIR)|; s|\$$PDK_ROOT|$(PDK_ROOT)|g" benches/spiceinit > build/run/$(BENCH)/.spiceinit
	cd build/run/$(BENCH) && ngspice -b $(CURDIR)/benches/blocks/$(BENCH).sp 2>&1 | tee run.log

# Project tests of the measurement code
test:
	tclsh tests/run.tcl

# Real-number model under Icarus, without the kit. iverilog exits 0 after a
# warning, so its error output is judged instead. vvp can also exit 0 after a
# run-time error, so each task must print its figures or its verdict too.
MODEL_DIR := build/model
MODEL_PARAMS ?= model/example_tt.params
MODEL_SOURCES := model/gmc_filter.sv model/gmc_filter_tb.sv
MODEL_IMAGE := $(MODEL_DIR)/gmc_filter_tb.vvp

.PHONY: model model-lint

$(MODEL_IMAGE): $(MODEL_SOURCES)
	@mkdir -p $(MODEL_DIR)
	@rm -f $@
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES) 2> $(MODEL_DIR)/iverilog.log \
		|| { cat $(MODEL_DIR)/iverilog.log; exit 1; }
	@if [ -s $(MODEL_DIR)/iverilog.log ]; then \
		cat $(MODEL_DIR)/iverilog.log; rm -f $@; echo "iverilog warned, no $@"; exit 1; fi

# Cutoff in every setting, the self-check and pin edges on the step grid,
# from MODEL_PARAMS
model: $(MODEL_IMAGE)
	@status=0; \
	for task in "fc +range40=0 +mid=0" "fc +range40=1 +mid=0" "fc +range40=0 +mid=1" "fc +range40=1 +mid=1" check edges; do \
		log=$(MODEL_DIR)/$$(echo $$task | tr -c 'a-z0-9\n' _).log; \
		echo "== model $$task"; \
		vvp -n $(MODEL_IMAGE) +task=$$task +gmc_params=$(MODEL_PARAMS) > $$log 2>&1; code=$$?; \
		cat $$log; \
		[ $$code -eq 0 ] && grep -Eq '^model_fc_hz = |checks passed, 0 failed$$' $$log || status=1; \
	done; \
	exit $$status

model-lint:
	verilator --lint-only --timing -Wall model/gmc_filter.sv
	verilator --lint-only --timing -Wall --top-module gmc_filter_tb $(MODEL_SOURCES)

# Whole filter at typical, both ranges, every bench. The power rows each hold
# in one range, and --at would judge both rows at every range given, so the
# power bench runs each row at its own range instead. Every bench runs even
# after one fails, and the target fails at the end. SIMFLAGS passes more
# options to signoff sim (for example SIMFLAGS="-j 2 --samples 0").
BENCHES := ac noise hd3 psrr loop startup cmstep function pd
SIMFLAGS ?=
sim-tt: netlists
	@status=0; \
	for b in $(BENCHES); do \
		signoff sim signoff/filter.toml $$b --corner tt --at range40=0,1 $(SIMFLAGS) || status=1; \
	done; \
	signoff sim signoff/filter.toml power --corner tt $(SIMFLAGS) || status=1; \
	exit $$status

# Reference centre at the edges of its tolerance in the port table
REFOFF := -0.03,0.03

# Loop and start-up at tt with the reference centre off VCM
refcentre: netlists
	@for b in loop startup; do signoff sim signoff/filter.toml $$b --corner tt --at range40=0,1 --at refoff=$(REFOFF) || exit 1; done

signoff: netlists
	signoff run signoff/filter.toml

# MIM capacitor area of the whole filter, summed from its netlists
.PHONY: cap-area
cap-area: netlists
	@tclsh tools/cap_area.tcl gmc_filter spice/gmc_filter.spice spice/biquad_lq.spice spice/biquad_hq.spice \
		spice/tune_loop.spice $(NETLISTS)

# Rail load step at tt, both ranges
railstep: netlists
	signoff sim signoff/filter.toml railstep --corner tt --at range40=0,1

# Biquad layouts, drawn by Magic from the netlists' sizes
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LEAVES := $(NETLIST_DIR)/gm_unit.spice $(NETLIST_DIR)/cm_load.spice $(NETLIST_DIR)/cap_bank.spice
BIQUADS := biquad_hq biquad_lq

layout: $(BIQUADS:%=build/layout/%.gds) $(BIQUADS:%=build/layout/%.spice)

# Magic keeps going after a script error, so the GDS is removed first, written
# last, and its absence afterwards fails the target.
build/layout/%.gds: layout/biquad.tcl tools/spice.tcl spice/%.spice $(LEAVES)
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout $*"
	@BLOCK=$* $(MAGIC) layout/biquad.tcl < /dev/null > build/layout/$*.log 2>&1 || true
	@test -s $@ || { grep -i -A5 error build/layout/$*.log; echo "no $@"; exit 1; }
	@grep -E "^(area|strap|wiring|centroid)" build/layout/$*.log

# Schematic for LVS: the biquad with its leaf cells in one file
build/layout/%.spice: spice/%.spice $(LEAVES)
	@mkdir -p build/layout
	@{ echo "* $* with its leaf cells for LVS (generated by make layout)"; cat $(LEAVES) $<; } > $@

layout-png: $(BIQUADS:%=build/layout/%.gds)
	for block in $(BIQUADS); do $(PYTHON_EXE) layout/render.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# Datasheet curves and characteristics table from a whole sign-off run
# (RUN) and the recorded runs. LABEL names that run in the generated table.
# gnuplot comes from Debian's gnuplot-nox, installed here when missing.
RUN ?= build/signoff/filter/spec
LABEL ?= the run in $(RUN)
.PHONY: datasheet
datasheet:
	@command -v gnuplot >/dev/null || { \
		echo "installing gnuplot-nox"; apt-get update -q && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends gnuplot-nox; }
	tclsh tools/plots.tcl $(RUN) build/records doc/plots
	tclsh tools/characteristics.tcl $(RUN) "$(LABEL)" doc/characteristics.rst

# Recorded runs outside sign-off, each on at most 4 cores, results in
# build/records. CORNERS, RANGES and SAMPLES override a target's own.
RECORDS := benches/records.toml
RECORD_DIR := build/records
RECORD_JOBS ?= 4
LOCKED := tt,ss_cold,ss_hot,ff_hot,ff_cold
CROSSINGS := ss_cold_bcs,ff_cold_wcs,sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_3v0
CROSSING_BENCHES ?= gm_unit_gm opamp_ol biquad_ac biquad_cm tune_loop_op tune_loop_pm
CROSSING_RANGED ?= tune_loop_startup tune_loop_mc ac hd3
comma := ,
ifneq ($(filter-out 1 2 3 4,$(RECORD_JOBS)),)
$(error RECORD_JOBS is $(RECORD_JOBS), the recorded runs may use at most 4 cores)
endif

.PHONY: crossings range-switch startup-1ms tune-mc hd3-mc refcentre-all railstep-all psrr-crossing \
	hd-sweep overload model-records rc-q

# Run signoff sim into build/records/$(1) with the configuration, benches and
# options $(2), then print its figure table, corners in the order of CORNERS
define record
@tools/record.sh $(RECORD_DIR)/$(1) $(2) -j $(RECORD_JOBS); status=$$?; \
tclsh tools/summary.tcl -corners "$(subst $(comma), ,$(CORNERS))" $(RECORD_DIR)/$(1) > $(RECORD_DIR)/$(1).md || status=1; \
cat $(RECORD_DIR)/$(1).md; exit $$status
endef

# Run a mismatch signoff sim and print its rows
define record_rows
@tools/record.sh $(RECORD_DIR)/$(1) $(2) -j $(RECORD_JOBS); status=$$?; \
cat $(RECORD_DIR)/$(1)/spec/table.md || status=1; exit $$status
endef

# Block benches and the filter's ac and hd3 at the crossing corners, no mismatch
crossings: CORNERS ?= $(CROSSINGS)
crossings: RANGES ?= 0,1
crossings: netlists
	@rm -rf $(RECORD_DIR)/crossings; mkdir -p $(RECORD_DIR)/crossings; status=0; \
	if [ -n "$(CROSSING_BENCHES)" ]; then \
		tools/record.sh $(RECORD_DIR)/crossings/single $(RECORDS) $(CROSSING_BENCHES) \
			--corner $(CORNERS) --samples 0 -j $(RECORD_JOBS) || status=1; fi; \
	if [ -n "$(CROSSING_RANGED)" ]; then \
		tools/record.sh $(RECORD_DIR)/crossings/ranged $(RECORDS) $(CROSSING_RANGED) \
			--corner $(CORNERS) --at range40=$(RANGES) --samples 0 -j $(RECORD_JOBS) || status=1; fi; \
	tclsh tools/summary.tcl -corners "$(subst $(comma), ,$(CORNERS))" $(RECORD_DIR)/crossings/*/ \
		> $(RECORD_DIR)/crossings.md || status=1; \
	cat $(RECORD_DIR)/crossings.md; exit $$status

# RANGE switched to the other range and back while running, powered up in
# the 40 MHz range
range-switch: CORNERS ?= ss_cold,ss_hot,ff_cold
range-switch: RANGES ?= 1
range-switch: netlists
	$(call record,range_switch,$(RECORDS) range_switch --corner $(CORNERS) --at range40=$(RANGES))

# Start-up from a 1 ms supply ramp
startup-1ms: CORNERS ?= $(LOCKED)
startup-1ms: RANGES ?= 0,1
startup-1ms: netlists
	$(call record,startup_1ms,$(RECORDS) startup_1ms --corner $(CORNERS) --at range40=$(RANGES))

# Tuning loop alone under mismatch, sigma of G, offset and rail
tune-mc: CORNERS ?= tt
tune-mc: RANGES ?= 0,1
tune-mc: SAMPLES ?= 100
tune-mc: netlists
	$(call record_rows,tune_mc,$(RECORDS) tune_loop_mc --corner $(CORNERS) --at range40=$(RANGES) --samples $(SAMPLES))

# HD3 and HD2 under mismatch at the cold corners
hd3-mc: CORNERS ?= ss_cold,ff_cold
hd3-mc: RANGES ?= 0,1
hd3-mc: SAMPLES ?= 10
hd3-mc: netlists
	$(call record_rows,hd3_mc,$(RECORDS) hd3_mc --corner $(CORNERS) --at range40=$(RANGES) --samples $(SAMPLES))

# HD3 and HD2 against the differential output swing (V peak-to-peak), a
# table a figure. The 36 runs take about half an hour, so they are held to
# 3 cores to leave room for other work on the machine.
hd-sweep: CORNERS ?= tt,ss_cold,ff_cold
hd-sweep: RANGES ?= 0,1
hd-sweep: SWINGS ?= 0.1,0.2,0.3,0.4,0.5,0.6
hd-sweep: override RECORD_JOBS := $(firstword $(sort $(RECORD_JOBS) 3))
hd-sweep: netlists layout
	@tools/record.sh $(RECORD_DIR)/hd_sweep $(RECORDS) hd_sweep --corner $(CORNERS) \
		--at range40=$(RANGES) --at vout_pp=$(SWINGS) -j $(RECORD_JOBS); status=$$?; \
	tclsh tools/sweep.tcl -corners "$(subst $(comma), ,$(CORNERS))" -sweep vout_pp \
		-figures "vout_pp_mv hd3_dbc hd2_dbc ripple2f_pct" $(RECORD_DIR)/hd_sweep \
		> $(RECORD_DIR)/hd_sweep.md || status=1; \
	cat $(RECORD_DIR)/hd_sweep.md; exit $$status

# Input overload burst and recovery
overload: CORNERS ?= tt,ss_cold
overload: RANGES ?= 0,1
overload: override RECORD_JOBS := $(firstword $(sort $(RECORD_JOBS) 2))
overload: netlists layout
	$(call record,overload,$(RECORDS) overload --corner $(CORNERS) --at range40=$(RANGES))

# Loop and start-up with the reference centre off VCM, every locked corner
refcentre-all: CORNERS ?= $(LOCKED)
refcentre-all: RANGES ?= 0,1
refcentre-all: netlists
	$(call record,refcentre,signoff/filter.toml loop startup --corner $(CORNERS) --at range40=$(RANGES) --at refoff=$(REFOFF))
	$(call record,refcentre_g,$(RECORDS) tune_loop_op --corner $(CORNERS)$(comma)sf_cold$(comma)sf_hot$(comma)fs_cold$(comma)fs_hot --samples 0)

# Rail load step at every locked corner
railstep-all: CORNERS ?= $(LOCKED)
railstep-all: RANGES ?= 0,1
railstep-all: netlists
	$(call record,railstep,signoff/filter.toml railstep --corner $(CORNERS) --at range40=$(RANGES))

# Supply rejection with 10 mismatch samples at ff, 3.0 V and 85 C
psrr-crossing: netlists
	$(call record_rows,psrr_crossing,$(RECORDS) psrr_mc --corner ff_hot_3v0 --at range40=0$(comma)1 --samples 10)

# Q of each drawn biquad at tt with wire resistance extracted as well, from
# a copy of its sign-off configuration with parasitics = "rc"; a row missed
# by either fails the target after both have run
rc-q: layout
	@status=0; for b in hq lq; do \
		sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/biquad_$$b.toml > build/biquad_$${b}_rc.toml; \
		grep -q '^parasitics = "rc"$$' build/biquad_$${b}_rc.toml || { echo "no parasitics key in signoff/biquad_$$b.toml"; exit 1; }; \
		tools/record.sh $(RECORD_DIR)/$${b}_rc build/biquad_$${b}_rc.toml $$b --corner tt --at range40=0,1 \
			-j $(RECORD_JOBS) || status=1; \
	done; exit $$status

# Model bench and noise bench at tt, then long model records from that run's
# parameters: noise spectrum against the transistors', step response and
# group delay. The model part runs two vvp processes side by side, so the
# target stays on two cores whatever RECORD_JOBS allows.
MODEL_RECORD_JOBS := $(if $(filter 1,$(RECORD_JOBS)),1,2)
model-records: netlists layout $(MODEL_IMAGE)
	@tools/record.sh $(RECORD_DIR)/model_tt signoff/filter.toml model noise --corner tt --at range40=0,1 \
		-j $(MODEL_RECORD_JOBS) || exit 1; \
	tclsh tools/model_records.tcl $(MODEL_IMAGE) $(RECORD_DIR)/model_tt > $(RECORD_DIR)/model_tt.md || exit 1; \
	cat $(RECORD_DIR)/model_tt.md
