# Boxtide build and test targets

CONFIG := signoff/boxtide.toml

.PHONY: all test harvest layout signoff flow crossings coldstart calibrate sensitivity swing clean

all: build/calibration.vvp

build/calibration.vvp: rtl/calibration.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: all
	tclsh tests/all.tcl

# Whole circuit at the typical corner
harvest: all layout
	signoff sim $(CONFIG) top --corner tt

# Harvester core layout from the kit's Magic device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Drawn every time: a stale GDS from another Magic run would otherwise stand
layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/harvester_core.tcl </dev/null >build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	grep -q "^harvester_core written" build/layout.log || (cat build/layout.log; exit 1)

signoff: all layout
	signoff run $(CONFIG)
	signoff run signoff/harvester_core.toml

# Calibration logic through the stock ORFS flow, outside signoff
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow tclsh flow/flow.tcl

# Runs outside CI, each rewriting its record in doc/. The record is written
# even when a run fails, and the target then fails.
CROSSING_BENCHES := coil harvest reference detector quiescent comparator hold calibration
CROSSING_CORNERS := ff_hot_low ff_wcs_hot ss_bcs_cold
COLDSTART_CORNERS := tt ss_cold ff_hot

build/crossings.toml build/coldstart.toml build/calibrate.toml build/sensitivity.toml: build/%.toml: $(CONFIG) signoff/boxtide.limits.toml records/config.tcl
	tclsh records/config.tcl $* $@

crossings: all layout build/crossings.toml
	tclsh records/runs.tcl build/crossings.toml build/crossings "$(CROSSING_BENCHES)" "$(CROSSING_CORNERS)"; \
	status=$$?; \
	tclsh records/crossings_record.tcl build/crossings.toml build/crossings doc/crossings.md || exit 1; \
	exit $$status

coldstart: all layout build/coldstart.toml
	tclsh tests/edges.test
	tclsh records/runs.tcl build/coldstart.toml build/coldstart coldstart "$(COLDSTART_CORNERS)"; \
	status=$$?; \
	tclsh records/coldstart_record.tcl build/coldstart doc/coldstart.md "$(COLDSTART_CORNERS)" || exit 1; \
	exit $$status

# The whole circuit through the search's first comparison pair, near three
# CPU hours. The bench's own log holds the event lines of the record.
calibrate: all layout build/calibrate.toml
	tclsh records/runs.tcl build/calibrate.toml build/calibrate calibrate tt; \
	status=$$?; \
	cp build/signoff/calibrate.sim.calibrate/spec/calibrate/tt/command.log build/calibrate/calibrate.tt.command.log || status=1; \
	tclsh records/calibrate_record.tcl build/calibrate doc/calibrate.md || exit 1; \
	exit $$status

# Lowest power at which the node still rises into 1 Mohm, the corners side by
# side, each under a configuration of its own name so that the runs keep apart.
# Two to four runs of the sense bench a corner, near an hour on a loaded machine.
SENSITIVITY_CORNERS := tt ss_cold ff_hot

build/sensitivity_%.toml: build/sensitivity.toml
	cp $< $@

sensitivity: all layout $(SENSITIVITY_CORNERS:%=build/sensitivity_%.toml)
	for corner in $(SENSITIVITY_CORNERS); do \
		tclsh records/runs.tcl build/sensitivity_$$corner.toml build/sensitivity sensitivity $$corner & \
	done; \
	wait; \
	for corner in $(SENSITIVITY_CORNERS); do \
		cp build/signoff/sensitivity_$$corner.sim.sensitivity/spec/sensitivity/$$corner/command.log \
			build/sensitivity/sensitivity.$$corner.command.log; \
	done; \
	tclsh records/sensitivity_record.tcl build/sensitivity doc/sensitivity.md "$(SENSITIVITY_CORNERS)"

# The rectifier's needed swing at 1.0 V into 1 Mohm against the tank's at
# -12 dBm, one corner after another, a few CPU-minutes each
swing: all layout build/sensitivity.toml
	tclsh records/runs.tcl build/sensitivity.toml build/swing swing "tt ss_cold ff_hot"

clean:
	rm -rf build
