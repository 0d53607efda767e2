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

# Whole filter at typical, both ranges, every bench. The power rows each hold
# in one range, and --at would judge both rows at every range given, so the
# power bench runs each row at its own range instead. Every bench runs even
# after one fails, and the target fails at the end. SIMFLAGS passes more
# options to signoff sim (for example SIMFLAGS="-j 2 --samples 0").
BENCHES := ac noise hd3 psrr loop startup cmstep function
SIMFLAGS ?=
sim-tt: netlists
	@status=0; \
	for b in $(BENCHES); do \
		signoff sim signoff/filter.toml $$b --corner tt --at range40=0,1 $(SIMFLAGS) || status=1; \
	done; \
	signoff sim signoff/filter.toml power --corner tt $(SIMFLAGS) || status=1; \
	exit $$status

# Loop and start-up at tt with the reference centre off VCM by -0.1 V and +0.1 V
refcentre: netlists
	@for b in loop startup; do signoff sim signoff/filter.toml $$b --corner tt --at range40=0,1 --at refoff=-0.1,0.1 || exit 1; done

signoff: netlists
	signoff run signoff/filter.toml

# Rail load step at tt, both ranges
railstep: netlists
	signoff sim signoff/filter.toml railstep --corner tt --at range40=0,1
