Comparator hold leakage

* Held node in a dwell: SAMPLE, SWAP and CMP_CLK low, HOLD pinned 4.5 mV (the
* step between neighbouring codes) below VSTORE and then above it. The leakage
* is read as the pinning sources' current at an operating point, since 1 mV
* over 2 s on 2.4 pF is 1.2 fA, far below what a transient at the default
* ABSTOL resolves.
* INN, tied to HOLD by the closed swap switch, is pinned as well, so the
* switch carries almost nothing. Both sources reach the nodes by their
* flattened names.
.param offset=-4.5m
vstore vstore 0 {vdd}
vcontrol control 0 0
vhold xdroop.hold 0 {vdd+offset}
vgate xdroop.inn 0 {vdd+offset}
xdroop vstore 0 control control control droop_rose comparator

.control
set num_threads=1

* Current into the held node, VSTORE above and then below the sample. Each
* op makes a new plot, so the first figure is kept in a variable.
* A reset drops the options and alterations, so they follow each reset.
* XCH's 55 mohm series resistor is raised, which changes nothing at DC. At
* 18 S its rounding alone moved the sum by up to 6 fA (signoff sim
* signoff/boxtide.toml hold --corner tt, without the alter).
* GMIN at 1e-18 S adds at most 1e-18 A even from a node at 1 V. ABSTOL below
* 1e-15 stalled the operating point at ss_cold. Runs of this deck at each
* corner with ABSTOL from 1e-12 to 1e-17, GMIN from 1e-12 to 1e-21, RELTOL
* down to 1e-6 and VNTOL down to 1e-10 moved the sum in steps of 0.22 fA
* (2^-52 A), by 0.6 fA at most.
alterparam offset=-4.5m
reset
option abstol=1e-15 gmin=1e-18 reltol=1e-6 vntol=1e-9
alter @r.xdroop.xch.r1[resistance] = 1k
op
let leak = 1e15*(i(vhold) + i(vgate))
set leak_rose = "$&leak"
alterparam offset=4.5m
reset
option abstol=1e-15 gmin=1e-18 reltol=1e-6 vntol=1e-9
alter @r.xdroop.xch.r1[resistance] = 1k
op
let leak_rose_fa = $leak_rose
let leak_fell_fa = 1e15*(i(vhold) + i(vgate))

* XCH alone, as the kit's model evaluates it at the corner. The switches and
* the input gate add about 2% (an ac run of this deck at tt gave 2.409 pF on
* HOLD and 48 fF on INN), so the droop reads high by as much.
let hold_pf = 1e12*@c.xdroop.xch.c1[capacitance]

* the larger current over the 2 s dwell (fA s/pF is mV), positive when the
* sample rises
let rose_larger = abs(leak_rose_fa) ge abs(leak_fell_fa)
let leak_fa = rose_larger*leak_rose_fa + (1 - rose_larger)*leak_fell_fa
let droop_mv = leak_fa*2/hold_pf
print leak_rose_fa leak_fell_fa leak_fa hold_pf droop_mv
.endc
.end
