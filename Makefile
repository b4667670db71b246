# Boxtide build and test targets

CONFIG := signoff/boxtide.toml

.PHONY: all test harvest signoff clean layout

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

clean:
	rm -rf build
