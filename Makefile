# Inverter gm-C anti-alias filter

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := gm_unit cm_load cap_bank range_driver tune_opamp rail_pass bias
NETLIST_DIR := build/netlist
NETLISTS := $(patsubst xschem/%.sch,$(NETLIST_DIR)/%.spice,$(wildcard $(CELLS:%=xschem/%.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: block all netlists sim-tt test signoff refcentre railstep clean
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

# Whole filter at typical, both ranges, every bench
BENCHES := ac noise hd3 power psrr loop startup cmstep function
sim-tt: netlists
	@for b in $(BENCHES); do signoff sim signoff/filter.toml $$b --corner tt --at range40=0,1 || exit 1; done

# Loop and start-up at tt with the reference centre off VCM by -0.1 V and +0.1 V
refcentre: netlists
	@for b in loop startup; do signoff sim signoff/filter.toml $$b --corner tt --at range40=0,1 --at refoff=-0.1,0.1 || exit 1; done

signoff: netlists
	signoff run signoff/filter.toml

# Rail load step at tt, both ranges
railstep: netlists
	signoff sim signoff/filter.toml railstep --corner tt --at range40=0,1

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

.PHONY: crossings range-switch startup-1ms tune-mc hd3-mc refcentre-all railstep-all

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

# Loop and start-up with the reference centre off VCM, every locked corner
refcentre-all: CORNERS ?= $(LOCKED)
refcentre-all: RANGES ?= 0,1
refcentre-all: netlists
	$(call record,refcentre,signoff/filter.toml loop startup --corner $(CORNERS) --at range40=$(RANGES) --at refoff=-0.1$(comma)0.1)

# Rail load step at every locked corner
railstep-all: CORNERS ?= $(LOCKED)
railstep-all: RANGES ?= 0,1
railstep-all: netlists
	$(call record,railstep,signoff/filter.toml railstep --corner $(CORNERS) --at range40=$(RANGES))
