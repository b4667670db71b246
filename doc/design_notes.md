# Design notes

Each entry is a failure met while building the circuit, with what caused it and what was changed.

## Front end

**Bank strap buffers wired backwards.** The first code sweep gave the same efficiency at codes 1 and 2. The kit's `sg13g2_buf_1` has its output first (`X A VDD VSS`), so the strap buffers drove VSTORE and VSS while the bank gates floated. The straps now connect `X` to the bank.

**Best code at the bottom of the bank.** With LS at 6.4 nH and a 12 um rectifier, the best code at 0 dBm was 2 to 4 and the all-off bank already held too much capacitance. The rectifier's input capacitance is a large share of the tank. We moved the network towards more bank capacitance by lowering the secondary self-capacitance to 8 fF, shrinking the bank switches to about 0.4 of their pair's capacitance and shrinking the rectifier, which brought the best code to 4 at 0 dBm and 6 at -12 dBm.

**Node falling at -12 dBm.** With LS at 5 nH and then 6.4 nH (k 0.75), the node at 1.0 V fell by 0.1 to 1.5 mV/us at every code into 1 Mohm. The secondary's own loss (Q near 10.5 at 25 C, so about 2.5 kohm in parallel) takes most of the power at -12 dBm, and VMID settled near 0.56 V, too little for two stages to hold 1.0 V. LS went to 7.2 nH with k at 0.8 and the rectifier to 3 um and 4.5 um devices, after which the front end alone rose by up to 1.4 mV/us at the best code. Cser trades this swing against the 0 dBm match: 170 fF gave 9 dB of return loss at 0 dBm, 200 fF gave 0.3 mV/us at -12 dBm, and 185 fF is used.

**Sensitivity, three recorded attempts.** Each attempt was run at tt on the front end alone (`harvester::front_end_runs` at -12 dBm into 1 Mohm, the node at 1.0 V, VMID near its settled value), so the IP's own draw of about 0.2 uA comes on top.

| Attempt | Front end | Best rise at tt |
|---|---|---|
| 1 | LS 5.0 nH, k 0.75, Cser 290 fF, rectifier NMOS 6 um and PMOS 8 um | -1.0 mV/us (codes 4, 8 and 12 run) |
| 2 | LS 6.4 nH, k 0.75, Cser 200 fF then 170 fF, NMOS 4 um and PMOS 6 um | -0.37 mV/us (code 4), then +0.07 mV/us (code 5) with 9 dB of return loss at 0 dBm |
| 3 | LS 7.2 nH, k 0.8, Cser 185 fF, NMOS 3 um and PMOS 4.5 um, smaller bank | +0.87 mV/us (code 5) |

At ss_cold the third front end still falls at every code (best -0.52 mV/us at code 3), because the weaker devices need more swing than the secondary's loss leaves. The row stays open with the figures of the sign-off run in `README.md`. The next step is more swing per microwatt, which the coil's Q limit of 12 bounds, or a rectifier that starts conducting at a lower swing.

**Runs too slow for the plan's budget.** A 150 ns front-end run took 39 s. Each ngspice run read the kit's libraries again (about 12 s), and reltol at 1e-4 doubled the steps. The benches now run every code of a sweep in one ngspice session with `alterparam` and `reset`, and the RF decks use reltol 1e-3, which moved the efficiency by 0.06 points at tt.

**Settling guess too small.** Taking the rectifier's source resistance as half the load's left the start voltage 5% short after one correction, so three runs were needed. The first guess now takes three times the load's resistance and later passes use the secant through two runs.

**Parameter names.** `ln` is ngspice's natural logarithm, so a subcircuit parameter of that name broke the expression parser. Parameters use other names.

**Sensitivity bench too slow for CI.** The `sense` bench ran the whole circuit at the best code and at both neighbours, about 1600 s a corner in the sign-off run, and extraction of the core would have taken it past the 30 minute CI limit. It now runs the whole circuit at the best code only. The front end alone is run again at all three codes from their settled VMID, over the same 300 ns and started from an operating point as the whole circuit is, and the difference in net current into the 1 nF at the best code is the draw of the reference, detector, comparator and logic buffers. That extra draw is taken off the neighbours' front-end currents. At tt it was 134.3 nA, and the neighbours came out within 3.6 nA (0.004 mV/us) of their own whole-circuit runs from the old bench on the same front end, code 4 on the optimistic side. The extra draw was 92.6 nA at ss_cold and 307.9 nA at ff_hot (neighbours not checked against whole-circuit runs there). `signoff sim signoff/boxtide.toml sense --corner tt` took 743 s against 950 s for the old bench, both run on the same front end with the two runs side by side. Settling VMID (about 340 s) is now the largest part.

**VMID settling the long pole of the sign-off.** After the split above, the `sense` bench still settled VMID in passes of 1.5 us at the best code and its neighbour, and one pass took 12 minutes at ss_cold on the extracted core. Each pass now lasts 300 ns, and the next starts where the drift of its last 600 carrier cycles, through the last two passes, extrapolates to zero (the secant); the settled test is the same 5 mV in a microsecond. At ss_cold both codes settled in one pass, at 0.122 V and 0.119 V, and the rise came out -1.098 mV/us, as before (-1.10 in the last sign-off run). The bench took 15 minutes against 25 for the old one, the two run side by side (`signoff sim signoff/boxtide.toml sense --corner ss_cold`). A maximum step of 10 ps in place of 5 ps would have halved every front-end run, but it moved the best code at 0 dBm from 7 to 4 and the efficiency from 20.6% to 18.7% in the sweep at tt (`harvest`, the two runs side by side), so the step stays at 5 ps.

**Secant passes alone left VMID drifting at ff_hot.** With five 300 ns secant passes, VMID at codes 14 and 15 at ff_hot ended every pass near 0.2 V and still rising by about 200 mV/us, and the secant drove the next start to 0 V, so the bench stopped where the old bench had measured -2.49 mV/us. Each pass re-starts the stage-2 inputs, and a slower part of the drift comes back every time. The bench now runs three secant passes and then up to two 1.5 us passes, each started where the last ended. ff_hot then measured -2.42 mV/us and ss_cold -1.098 mV/us, and tt still stops at code 14 (`signoff sim signoff/boxtide.toml sense --corner tt,ss_cold,ff_hot`). The long passes bring back most of the old bench's time at ff_hot.

**Sign-off wall time set by one thread.** In a sign-off run of both configurations on 8 cores (1892 s of wall time, with one whole-circuit run of `make calibrate` beside it) the `sense` bench at ff_hot was the critical path at 1850 s. The `model` bench, which the scheduler reaches only once the harvest benches finish, ran from 582 s to about 1650 s at its three corners. Every bench ran its ngspice decks one after another on one thread, so the last 10 minutes of the run held one or two busy cores. The cases of one call (the codes of a sweep or a settling pass, the model's rectifier points and its agreement codes) are now split over up to three decks that run side by side, and `sense` runs the whole circuit beside the front end alone. Each case still starts from `reset` in its own run, so the figures are the same as before (`harvest` at tt 20.80% and 13.1 dB, `model` at tt 2.39 points with the same search errors, `sense` at ff_hot -2.421 mV/us with 184.37 nA of extra draw). `harvest` at tt took 3.3 minutes against 6.6, `model` at tt 7.3 minutes against about 14.5, and `sense` at ff_hot 14.8 minutes, with other runs on the machine (`signoff sim signoff/boxtide.toml BENCH --corner CORNER`). Each extra deck reads the kit's libraries again.

**VMID at tt code 14 still not settled.** A 1.5 us run of the `sense` bench's first settling deck (code 14 at tt and code 15 at ff_hot, VMID started at 0.56 V) with SECP, SECN, AP and AN saved shows why the passes do not converge there. The passes start from UIC, so the bank's bottom plates and the coil's inner nodes start at 0 V, and within a nanosecond the secondary's common mode falls to about 25 mV and VMID to about 0.13 V, from any start between 0.30 V and 0.56 V. At tt the common mode then climbs back slowly, and VMID with it at 21 mV/us to 37 mV/us, reaching 0.33 V after 6 us and still rising. Started from an operating point instead, VMID at tt comes to about 0.35 V from either side (0.350 V and falling 6 mV/us after 1.5 us from 0.34 V, 0.303 V and rising from 0.14 V). The bench's passes were tried from an operating point at all three corners. ff_hot gave -2.420 mV/us against -2.421, but at tt VMID was still falling 6.5 mV/us and 10.5 mV/us at codes 14 and 15 after the fifth pass, and at ss_cold, where the UIC passes had stopped at 0.12 V, it sat near 0.46 V and fell 17 mV/us to 20 mV/us, so both stopped (`signoff sim signoff/boxtide.toml sense --corner CORNER`, about 20 minutes a corner). The passes stay as they were. The ss_cold figure of -1.10 mV/us is therefore taken at a VMID that a UIC start leaves, and the settled VMID there is not pinned down. The row is unmet at every corner by more than 1 mV/us either way.

**Logic leakage from the Liberty.** The Liberty of the kit's cells covers 1.08 V to 1.35 V, and its only hot view is the slow process at 125 C, so the ff_hot estimate took a hotter temperature with a slower process. The bench now maps `rtl/calibration.sv` with Yosys onto the kit cells (348 cells then, 319 since the reset fixes below), turns the gate-level Verilog into a subcircuit of the kit's cell netlists (`benches/logic.tcl`) and runs it at the corner with a 1.0 V supply. The inputs are held as they are in the sensitivity run (BIASOK and READY high, the best code loaded by one CLK pulse, then CLK and CODE_LOAD low). The figure is the mean supply current over 5 us to 10 us of the transient, and the two halves of that window must agree within 0.5 nA. Yosys's own `write_spice` takes the pin order from the Liberty and leaves out the supplies, so it does not match the kit's subcircuits (output first, VDD and VSS last). The conversion therefore reads the Verilog's named pins and orders them by the kit's `.subckt` lines, and it stops on an unmapped cell, an undriven net or a net with two drivers.

| Corner | Simulated at 1.0 V | Liberty estimate |
|---|---|---|
| tt | 27.6 nA | 47.8 nA (typical view at 1.2 V) |
| ss_cold | 5.0 nA | 47.8 nA (typical view at 1.2 V) |
| ff_hot | 1018 nA | 295 nA (slow view at 1.35 V, 125 C) |

Each simulated figure was printed by `signoff sim signoff/boxtide.toml sense` at its corner, which gave a sensitivity of +0.559 mV/us at tt (code 4 worst), -0.634 mV/us at ss_cold (code 2) and -1.372 mV/us at ff_hot (code 9) on the front end of this tree. At ff_hot the idle logic alone draws about as much as the 1 Mohm load, so the sensitivity row cannot pass there with this logic on the kit's standard cells. Fewer flip-flops, a power-gated logic domain or cells with a higher threshold would be needed.

**Coil capacitances that belonged to no coil.** The first transformer model carried 50 fF and 8 fF of self-capacitance and nothing to substrate or between the windings, and the secondary's 8 fF had been lowered to gain bank range. `spice/transformer.spice` now states one coil (six interleaved TopMetal2 rings, S P S S P S from the outside, 5 um wide at 6 um spacing, outer ring centred on 130 um) and works out every capacitance from it with the kit's own extraction rules for TopMetal2 (3.233 aF/um2 and 31.175 aF/um to substrate, which matches 3.23 aF/um2 for er 4.1 over the 11.2 um of the process specification's layer table, and a sidewall of 227.323/(s + 1.893) aF/um): 131.8 fF from the secondary to substrate, 45.8 fF from the primary, 74.2 fF between the windings and about 2 fF of self-capacitance. LS, LP and k (4.42 nH, 1.39 nH, 0.756) come from Grover's coaxial-loop formulas summed over the rings. QP is 10, which is what the primary's metal gives, and QS is held at the 11.8 that the first model used, below the secondary metal's 16. Both coil rows stay met (`signoff sim signoff/boxtide.toml coil`: Q max 10.6 at ss_cold, self-resonance 1.89 times 5.8 GHz).

**No room in the tank for the bank.** With the honest capacitances, a first coil of 140 um outer ring radius (LS 5.3 nH) had its 0 dBm optimum with an ideal differential capacitor in place of the bank below 20 fF at every Cser from 150 fF to 400 fF (front-end runs of 100 ns at tt from 1.0 V, rectifier on transistors, outside the benches). The coil's own capacitance, the rectifier's and the wiring already filled the tank. Every 5 um off the coil's radius moves the network's need by about 17 fF (AC runs of the network alone), so the coil came down step by step as the bank and the drawn wiring were settled: 130 um (LS 4.42 nH) with the schematic core, then 120 um (LS 3.81 nH, LP 1.21 nH, k 0.746) with the extracted core and Cser at 220 fF. The budget at each corner and at LP and LS +-8% is in `doc/tank_budget.md`.

**Off bank bits conducting.** The first bank held its off bottom plates at VSS through rhigh, so at 0 dBm they swung about 0.45 V below VSS, where the off switch (gate at VSS) turned on and its junctions were forward-biased. Each bit's plates are now biased through rhigh from the inverted code bit, so an off bit's plates sit at VSTORE and its switch sees a gate well below them. At 0 dBm into 5 kohm with the extracted core, started at 1.15 V (150 ns front-end runs outside the benches, plates probed over the last 100 ns), the off plates stay between 0.56 V and 1.58 V at ss_cold (code 5, bits 1 and 3 off) and between 0.79 V and 1.50 V at ff_hot (code 9, bits 1 and 2 off). Their switches therefore see at least 0.56 V of reverse gate bias and reverse-biased junctions. The top of the swing puts up to 1.58 V from drain to gate, under the 1.65 V that the thin oxide allows. The on plates swing within 65 mV of VSS.

**Off plates over the safe area at the top of the node's range.** With the off plates held at VSTORE, a node at 1.3 V at 0 dBm put the off switches' gate-to-drain and the plate junctions at 1.73 V at ss_cold and 1.65 V at ff_hot (a probe of the front end at the best code, started at 1.3 V into 7 kohm, 150 ns, core extracted), over the 1.6 V that the kit's model card gives sg13_lv. The plate bias inverters now run from VMID on a metal3 rail of their own under the driver row, so an off plate sits at VMID and swings between 0.46 V and 1.34 V at ss_cold and between 0.48 V and 1.19 V at ff_hot: still reverse-biased at the trough, and under 1.6 V at the peak (`signoff sim signoff/boxtide.toml harvest --corner ss_cold` and `--corner ff_hot`). The plates draw no DC current, so the minimum-size drivers still hold them. Efficiency moved from 20.71% to 20.63% at tt, 21.92% to 21.18% at ss_cold (the 60 ns search now ties codes 4 and 5 and settles on 4) and 17.79% to 17.76% at ff_hot. Three things had to be mended on the way. The via stack's TopMetal1 pad stuck out 10 nm past the new VMID strip (TM1.a), so the strip now runs up to the rail's edge. VMID, now shared by bank and rectifier, is extracted under the core's own name, `vmid`, not `xrect_vmid`, so the benches find the rectifier by `xrect_ap` and VMID as `xcore.vmid` in both views. The probe's first load of 10 kohm let the node rise 69 mV/us, so it uses 7 kohm with VMID started at 0.68 of the node, which agrees with a 300 ns run within 10 mV in 150 ns.

**Bank step too small for the spread.** With 2.6 um unit plates and 6 um switches (3.7 fF a step) the swept best code on the extracted core ran from 2 (ss_cold, LP and LS +8%) to 15 (ff_hot, -8%), 13 codes, more than the 11 between codes 2 and 13 (100 ns sweeps of every code at each corner and shift, outside the benches). The unit plates went to 2.9 um and the switches to 7 um, 4.7 fF a step and 27.8 fF to 98.0 fF at tt. The spread then ran from 3 to 15 with the best codes at nominal LP and LS at 8 (tt), 6 (ss_cold) and 10 (ff_hot), and the coil's last 1 um (119 um to 120 um) put the nominal codes at 7, 5 and 9 (`signoff sim signoff/boxtide.toml harvest --corner tt,ss_cold,ff_hot`). LP and LS at -8% still want the top of the bank at ff_hot. The bank's all-on Q is 34 at tt and 15 at ss_cold, where the switches see only 0.8 V of gate drive, against the 40 planned; the best codes keep most bits off, so little of that loss is seen.

**Extracted wiring put the best code at 0.** The first drawn core ran SECP and SECN on 190 um trunks past a one-column bank, and its extraction gave each 53 fF (27 fF of it to VSS). On that core the harvest bench's best code at tt fell to 0 (`signoff sim signoff/harvester_core.toml harvest --corner tt`, efficiency falling from 23.5% at code 0 to 6.2% at code 15). The bank was redrawn as five rows beside the rectifier, which halved the wiring to 26.6 fF a side.

**Efficiency lower with the honest coil.** The same rectifier that gave 27.8% at tt on the first honest coil with the schematic core gives 20.8% (tt), 21.7% (ss_cold) and 17.8% (ff_hot) on the 120 um coil with the extracted core (`signoff sim signoff/boxtide.toml harvest --corner tt,ss_cold,ff_hot`). The smaller LS, the coil's QP of 9.5 and the drawn wiring take it. The 15% row is met at every corner, and the 25% stretch row at tt is missed.

**Sensitivity out of reach with an honest coil.** At -12 dBm the secondary's swing is set by the coil's loss, since the rectifier's input resistance is far above it. The largest differential peak is about sqrt(2 P Q w LS), 0.45 V for LS 3.81 nH at Q 11.8, and the runs gave 0.42 V to 0.49 V across the coils tried. Two cross-coupled stages give at most about twice the peak less their drops, some 0.6 V to 0.7 V, so a node at 1.0 V falls at every code at every corner. The larger LS that would give more swing leaves no room in the tank (see above). Attempts on the front end alone at -12 dBm into 1 Mohm from 1.0 V (300 ns runs with VMID started near 0.45 V, codes 5, 7 and 9 and at tt also 3 and 11, on the 130 um coil, outside the benches), best rise at each corner:

| Attempt | Rectifier | tt | ss_cold | ff_hot | Efficiency at 0 dBm, tt |
|---|---|---|---|---|---|
| 1 | as built, every channel 0.13 um | -1.19 mV/us | -1.02 mV/us | -3.82 mV/us | 27.6% |
| 2 | every channel 0.3 um | -0.98 mV/us | -0.95 mV/us | -1.68 mV/us | 21.1% |
| 3 | every channel 0.5 um | -0.94 mV/us | -0.94 mV/us | -1.10 mV/us | 13.6% |

Longer channels lower the threshold (reverse short-channel effect) and cut the reverse leakage that drains the node at ff_hot, but they add gate capacitance and on-resistance, and the 0.5 um rectifier misses the 15% efficiency row. None comes near a rise, since about 1 uA of the 1 Mohm load is already more than the rectifier gives from under 0.5 V of swing. The logic's simulated idle leakage at ff_hot (about 1 uA, see below) would need as much again. The as-built 0.13 um rectifier is kept for its 0 dBm efficiency, and the row stays open.

**The bound, measured.** `make swing` drives the rectifier alone, with the core extracted, by an ideal differential sine with VSTORE held at 1.0 V, and finds by bisection the peak differential swing at which its DC current covers 1 Mohm and the IP's own draw at that node (the reference, detector and comparator idle, and the logic's idle leakage). Beside it stands the largest swing that the tuned secondary gives at -12 dBm, V^2 = 2 Pav Qeff / (w Ctank), with Qeff taken as the secondary's own Q at the corner and Ctank as the capacitance that tunes LS at 5.8 GHz (197.6 fF).

| Corner | Own draw at 1.0 V (nA) | Swing needed (V) | QS | Swing the tank gives (V) |
|---|---|---|---|---|
| tt | 169 | 0.627 | 10.75 | 0.434 |
| ss_cold | 184 | 0.662 | 11.80 | 0.455 |
| ff_hot | 1402 | 0.648 | 9.27 | 0.403 |

The rectifier needs half again the swing that the tank can give at every corner, so no code and no rectifier sizing within the 0 dBm efficiency row reaches the row (`make swing`, three runs of `signoff sim build/sensitivity.toml swing --corner CORNER`, on the core with stage 2's NMOS in their own p-well; with their bodies on the substrate the swings needed were 0.652 V, 0.697 V and 0.655 V). At ff_hot most of the own draw is the logic's idle leakage (about 1 uA). The lowest power at which the node still rises is in `doc/sensitivity.md`.

**Sensitivity on transistors.** `make sensitivity` runs the `sense` bench at one power after another. Its 40 ns sweep ranks the codes by the start of VMID's settling as much as by the node (at -10 dBm every code read -1.3 to -5 mV/us there, and code 15 came out best at every corner), so the record takes its best code from settled runs of every even code and the odd neighbours of the best of them. The node at 1.0 V still rises into 1 Mohm, with the whole circuit's draw, at -9.0 dBm at tt (code 7, +0.069 mV/us) and -8.5 dBm at ss_cold (code 5, +0.161 mV/us), against -10.0 and -9.5 dBm on the model (`doc/sensitivity.md`, commit 1b16246, before the shunt). At ff_hot the rectifier at 70 C leaks back more as the swing grows at a detuned code, and at -9.5 dBm the node fell at every settled code (best code 0, -2.92 mV/us). A first ff_hot run was stopped to free the machine for the sign-off. With stage 2's NMOS in their own p-well (commit 533528a) the record gives -9.0 dBm at tt (code 7, +0.986 mV/us), -9.0 dBm at ss_cold (code 5, +0.371 mV/us) and -8.0 dBm at ff_hot (code 10, +1.816 mV/us), where -8.5 dBm still falls by 1.55 mV/us. The CI bench `sense` keeps its 40 ns sweep at -12 dBm, where no code rises, so its best codes reflect that ranking and not a settled best: 15 at every corner before the plates moved to VMID, and 3, 0 and 0 at tt, ss_cold and ff_hot after (`.ci/run` on commit 9bcf093).

**Code sweeps too slow on the extracted core.** The extracted core roughly doubled the time of a front-end run, and the three benches that sweep all 16 codes (`harvest` in both configurations, `top`, `sense`) made the sign-off longer than the 30 minute aim. The sweeps now run 60 ns a code instead of 100 ns. The sweep only ranks the codes and gives each a first guess of its settled node, and the figures still come from the 300 ns runs at the settled node. At tt the 60 ns sweep picked the same best codes as the 100 ns one (7 at 0 dBm, `signoff sim signoff/boxtide.toml harvest --corner tt`, 20.80% against 20.75%; 15 at -12 dBm, `sense`).

**Code search at 0 dBm.** The 0 dBm sweeps of `harvest` (in both configurations) and `top` still took about a third of each bench. Efficiency has one peak over the codes, so the search now runs the eight even codes and then the two odd codes beside the best of them, ten runs in place of sixteen. At tt it found the same best code, 7, and the same figures as the full sweep (20.80%, 13.1 dB, `signoff sim signoff/boxtide.toml harvest --corner tt`), and the bench took 6.6 minutes. The `sense` sweep at -12 dBm stays at sixteen codes, since the rise there has no single peak (at ss_cold it steps up at codes 8 and 12).

**Best code at -12 dBm where nothing rises.** With the node falling at every code, the sweep at -12 dBm ranks codes by how slowly the node falls, and the slowest is code 15 at tt (-1.010 mV/us against -1.44 mV/us at code 6), where the detuned secondary's small swing lets the rectifier leak least back from VSTORE. The code of largest swing is 7 (0.46 V peak, a 300 ns front-end run outside the benches). The search on transistors would go the same way, since it also follows the node, so the bench keeps its rule and the best-code row at -12 dBm stays open with the sensitivity row. At tt VMID does not settle at the best code's neighbour, code 14, within the bench's five 300 ns passes (`signoff sim signoff/boxtide.toml sense --corner tt`): it ends every pass near 0.127 V wherever the pass started, still rising by about 25 mV/us over its last 600 cycles. A trial that carried the stage-2 inputs and the secondary's mean from one pass to the next, outside the benches, showed why: the cross-coupled stage-2 pair sits latched with one input near VSTORE (0.97 V) and the other near VMID (0.16 V), and VMID falls from 0.12 V to 0.03 V over the next microsecond. The bench therefore stops with its error at such a corner, and both rows of the bench stay open.

**Overvoltage shunt.** A cold start at 0 dBm drove VSTORE to 2.02 V at tt, with nothing to stop it before the reference and detector were up. The shunt (`spice/shunt.spice`) needs neither: two diode stacks of long PMOS divide the node to half and to four fifths, with MIM capacitors that set the division on a fast edge, and a pair of an hv and an lv NMOS compares the taps. The pair balances where the difference of the taps, 0.3 of the node, equals the hv device's extra threshold over the lv one, about 0.41 V, and process and temperature move both thresholds alike, so the knee moves by about 15 mV over the corners (1.353 V at tt, 1.347 V at ss_cold, 1.339 V at ff_hot). The pair's tail takes its gate from the half tap, so it passes 2.3 nA at 1.0 V and 90 nA at 1.3 V at tt, and a 10 um by 0.3 um lv PMOS does the shunting (0.3 um leaks far less than 0.13 um at ff_hot). With the front end at code 8, 0 dBm and no load, the node settles at 1.369 V at tt (`signoff sim signoff/boxtide.toml shunt --corner tt`), and the shunt draws 2.3 nA at 1.0 V at tt and 28.6 nA at ff_hot (`shunt` at each corner, on the core before the plates moved to VMID). On a cold start at 0 dBm the node now peaks at 1.439 V at tt and 1.420 V at ff_hot (`make coldstart`, `doc/coldstart.md`).

## Reference and detector

**VREF took about 50 us to settle.** A 26 Mohm resistor in the VREF branch has about 0.2 pF to substrate, and READY released early, at 0.69 V. The VREF branch now runs at four units with 10.9 Mohm, and BIASOK is taken from a mirror of the VREF diode so that it waits for VREF.

**DIBL moved VREF by 50 mV.** Between 0.7 V and 1.3 V, drain-induced barrier lowering in the core's output device moved VREF and skewed the hysteresis. Self-cascode tops on both core devices brought it to about 10 mV.

**Trim temperature did not take.** `.option temp=25` after the corner header's `.temp` was ignored. The detector bench writes its own `.temp` and fails if the log shows another analysis temperature.

**Timestep too small at release.** ngspice stopped at the READY edge, where the load switch turns on. The benches carry the 1 nF store on VSTORE and 1 pF beside the load on VLOAD.

**READY glitch with a large VLOAD capacitor.** When this was first met, with 10 pF on VLOAD at ff_hot, READY fell 0.1 us after release and the hysteresis read 9 mV. The switch's turn-on dips VSTORE by about 1% at once, while the hysteresis step reaches the tap only through the divider's RC of about 1 us. The benches use 1 pF. In later scratch runs of the reference, detector and shunt on the 1 nF node charged at 2 mV/us with 1 Mohm on VLOAD, READY rose once with 2 pF or 10 pF on VLOAD and three times with 100 pF at tt and ff_hot, falling first 0.28 us (tt) and 0.13 us (ff_hot) after release. A larger sensor decoupling capacitor remains an open hazard, which the datasheet's VLOAD pin states.

**Thresholds read on a moving ramp.** The trim and detector benches read the thresholds on 1 mV/us ramps, which the trim bench took for quasi-static. In scratch runs of the trim deck at tt and code 16 the hysteresis read 125.2 mV at 1 mV/us, 115.1 mV at 0.5 mV/us and 109.6 mV at 0.25 mV/us, about 105 mV taken to zero rate (116 mV at ss_cold, 102 mV at ff_hot): the comparator's delay reads the rising threshold 8 mV to 11 mV high and the falling one about as much low. The rows keep 1 mV/us, and the datasheet says so.

**Trim is per die.** The datasheet gave TRIM as a metal option or fuse. With the nominal die's code held on five mismatch samples per corner, scratch runs put the rising threshold between 0.813 V and 1.078 V at tt, ss_cold and ff_hot, against 0.87 V to 0.93 V; the mismatch rows trim each sample on its own. TRIM is now given as set on each die from its own 25 C measurement.

**Divider too slow on a cold start.** Without a capacitor across it, the divider's own substrate capacitance held the tap about 2 us behind VSTORE on a 0.2 V/us ramp, and release came at 1.294 V against the 1.3 V bound. A 384 fF cap_cmim from VSTORE to the tap cancels the lag (433 fF overshot).

**Trim switch bodies.** With each trim PMOS body on its own upper divider node, the cold-start run of one mismatch sample stopped with "timestep too small" at release. The bodies now sit on VSTORE and the switches are 4 um wide to make up for the body effect.

**Comparator current over budget.** DIBL in the 2 um NMOS mirror copies made the detector's comparator draw 1.6 times its budget. Self-cascode tops on the mirrors brought it back to 39 nA.

**Reference mismatch, open.** The 0.5 um by 0.5 um core device sets most of VREF's spread (about 43 mV sigma across five samples), which uses most of the trim range. Three larger core sizes made VREF rise by 23 mV to 40 mV from 25 C to 70 C at ff, which pushes the ff_hot threshold out of its window, so the small device stays for now.

**BIASOK late on a cold start, open.** On the detector bench's 0.2 V/us cold start BIASOK rises at 1.249 V (tt), 1.296 V (ss_cold) and 0.682 V (ff_hot), and READY follows 2.40 us, 6.97 us and 2.25 us after VSTORE passes the slow-ramp threshold (`release_delay_us`, `signoff sim signoff/boxtide.toml detector --corner CORNER --samples 0`). The rhigh model puts half of each resistor's substrate capacitance on either end, about 176 fF for XR2 (a one-off AC run at tt), so the VREF branch's 20 nA needs some 5 us to charge both ends of XR2. Three things add to it on a ramp:

- The start-up device keeps injecting. XCX needs 2.8 nA to follow 0.2 V/us and XMPX gives about half a unit, so x stays 0.3 V to 0.5 V under VSTORE and the core runs hot until the ramp stops.
- XMP2 charges the capacitance from pg to ground as well as the core's current, so every copy runs up to twice its settled current on the ramp and VREF overshoots (0.50 V at tt, 0.52 V at ff_hot, against 0.44 V settled). At ff_hot the comparator then waits for VREF to fall, which is why READY is late there although BIASOK is early.
- XCB feeds b1 2.8 nA on the ramp against a net pull-down of about 3 nA, so b1 only falls once the ramp has stopped.

Pre-charging VREF through a PMOS from VSTORE overshot to 0.8 V and took 3 us to recover. Three further attempts were run with the cold-start deck of the detector bench on trial netlists (ngspice at tt, ss_cold and ff_hot, trim codes 16, 7 and 23 as the bench chose them), none of which went into the tree:

| Attempt | Change | BIASOK at (tt, ss_cold, ff_hot) | READY at |
|---|---|---|---|
| 1 | 12 units from pg into VREF through a PMOS opened by BIASOK, and BIASOK with hysteresis (a second pull-up unit on b1 that BIASOK switches off, XMN4 doubled) | 0.814, 1.090, 0.490 V | 1.293, 1.300, 1.281 V |
| 2 | A copy of the VREF branch at four times the current and a quarter of the resistor, switched onto VREF and n3 until BIASOK, with the start-up fix and the hysteresis of attempt 1 | 0.962, 1.225, 0.542 V | 0.963, 1.225, 0.544 V |
| 3 | VREF branch at eight units with half of XR2 (5.4 Mohm) and a diode of twice the width, which keeps VREF within 0.5 mV at every corner from 0 C to 70 C, XMPX at 2 um so that the start-up turns off on the ramp, and the hysteresis of attempt 1 | 0.846, 1.191, 0.503 V | 1.283, 1.193, 1.258 V |

In attempt 1 n3 lags VREF by the resistor's RC, so BIASOK came late and VREF had already reached 0.78 V at tt. In attempt 2 switching the copy's mirror out kicked pg by 20 mV, the core current fell by about 40%, and VREF dropped from 0.43 V to 0.38 V just as BIASOK rose, so READY came early at ff_hot. Attempt 3 charges VREF four times faster for 20 nA more (63 nA in the reference at tt and 1.0 V), but the hot core on the ramp takes VREF to 0.62 V at tt. A capacitor from pg to VSTORE of 37 fF to 96 fF held VREF under 0.46 V at tt, but it let READY rise at 0.55 V at ff_hot and moved BIASOK at tt to between 0.95 V and 1.06 V. We expect the fix to need all of attempt 3, a core whose copies do not see the ramp (pg driven from a low impedance, or the mirrors fed from a node that follows VSTORE), and a b1 stage with more current than XCB's coupling. The ss_cold corner also needs the PMOS copies to conduct earlier, since at 0 C they only start at about 0.55 V.

Adding 10 fF from pg to ground raised the core's VSG on the ramp by 8 mV at tt (about 25% more current), so the charging of pg's own ground capacitance is the larger part of the hot core. Attempts 4 and 5 therefore cancel it. A cap_cmim from a PMOS diode to ground draws C times the ramp rate through the diode, and a unit copy of that diode sources the same current into pg, so XMP2 no longer supplies it. Once the ramp stops, the copy's current decays to leakage over some microseconds. Both attempts were run through the detector bench with the trial netlist in place of `spice/reference.spice` (`signoff sim signoff/boxtide.toml detector --corner CORNER --samples 0`), and neither went into the tree.

| Attempt | Change | BIASOK at (tt, ss_cold, ff_hot) | READY at | Release delay |
|---|---|---|---|---|
| 4 | Attempt 3 with a 13.5 fF cancelling copy on pg | 0.909, 1.275, 0.488 V | 0.910, 1.275, 1.156 V | 0.04, 3.03, 1.25 us |
| 5 | VREF branch at twelve units with a third of XR2 (3.6 Mohm) and a diode of three times the width, a 6 fF cancelling copy, the rest as attempt 4 | 0.765, 1.066, 0.411 V | 1.253, 1.239, 1.236 V | 2.43, 2.16, 2.06 us |

Every other detector figure of these runs stayed inside its row (thresholds 0.901 V to 0.917 V, hysteresis 112.8 mV to 139.9 mV). The bench's cold-start deck was also run by hand with the internal nodes saved. It shows that no single size of the cancelling capacitor suits all three corners. At 13.5 fF the core's VSG stays within 9 mV of its settled value at tt, but at ss_cold it sits 20 mV under (VREF 0.32 V at VSTORE 1.0 V, against 0.48 V settled), and at ff_hot VREF still reaches 0.465 V against 0.415 V settled. At 6 fF with twelve units, VREF at ss_cold reaches 94% of its settled value by VSTORE 0.8 V, while tt and ff_hot overshoot to 0.55 V and 0.53 V. Why BIASOK and READY still came late at ss_cold in attempt 5, with VREF already up, was not found. A third attempt of this round was not run. The cancellation would have to scale with the corner, for instance by taking its capacitance from a copy of XMN2C's own drain, and the VREF branch still needs about twelve units to charge in time at ss_cold, some 60 nA in that branch alone at tt.

**Draw at 1.0 V.** The quiescent bench also holds a second reference and detector at 1.0 V, the node voltage of the sensitivity bench, and prints their draw as `iq_1v0_na`: 134.4 nA at tt, 96.8 nA at ss_cold and 262.4 nA at ff_hot (70 C), from `signoff sim signoff/boxtide.toml quiescent --corner CORNER`. At ff_hot and 1.3 V the reference takes 90 nA, the divider 101 nA and the comparator with the load switch 127 nA. The reference and the comparator scale with the PTAT bias at the bcs resistor corner. No change to the draw was made, since none of the attempts above kept every row.

## Comparator and logic

**Sample mixed with the present value.** Behind 300 kohm swap switches the StrongARM's input gates swung from 0.4 V to 1.7 V during a firing, which turned on the off switch and mixed HOLD with NOW by 2%. The swap switches are now 1 um by 0.13 um.

**Kickback on one input only.** The present-value input sat on VSTORE's 1 nF while HOLD took tens of mV of kickback. A copy of the sampling switch and capacitor on the present side makes the kickback common-mode.

**Kickback charge not returned.** TAIL floated at VSTORE less a threshold in reset. TAIL is now precharged with P and Q.

**Gate leakage during evaluation.** About 1.4 nA of gate tunnelling at tt costs the held sample 9 mV over half a 32 kHz period if the tail stays on. A one-shot evaluation pulse turns the tail off after the decision.

**Hold droop was leakage, not numerics.** The first hold bench ran a 2 s transient at ngspice's default ABSTOL of 1 pA, far above the 1.2 fA that 1 mV over 2 s on 2.4 pF allows, so its -5.3 mV, -158 mV and +2.0 mV were taken for numerics. The bench now reads the net current into the held node from two operating points, HOLD held 4.5 mV below and above VSTORE with SAMPLE, SWAP and CMP_CLK low, at ABSTOL 1e-15 and GMIN 1e-18 (tighter settings moved it by at most 0.6 fA, and ABSTOL below 1e-15 stalled the operating point at ss_cold). It reads -12.8 pA at tt, -1.06 pA at ss_cold and -332 pA at ff_hot in the worse direction (`signoff sim signoff/boxtide.toml hold --corner CORNER`), so the old transient was right about where HOLD goes. Device by device, the closed swap switch's gate tunnelling leads at tt and ss_cold (8 pA and 1 pA), the open swap switches' subthreshold current leads at ff_hot (about 240 pA with 4.5 mV across them), and the input pair's own gate takes 2 fA at tt and 14 fA at ff_hot, so 1.2 fA is out of reach with thin-oxide input devices. Two things had to be mended in the bench: `reset` in a `.control` block drops the options, so they are set again after it, and the 55 mohm series resistor inside cap_cmim put up to 6 fA of rounding on the current, so it is raised to 1 kohm for the DC points, where it carries no current. Thick-oxide swap switches (1 um and 4 um wide) and sampling switches were tried: they cut the leakage to 24 fA, 0.85 fA and 2.3 pA but raised the offset with mismatch to as much as 4.8 mV, so none was kept and the rows `hold_droop` and `hold_leakage` stay listed. From the two currents HOLD relaxes toward about 8.9 mV below VSTORE with a time constant of about 2.5 ms at tt and 40 us at ff_hot, so at 32.768 kHz the sample is lost within a dwell at ff_hot. The harvester model leaves hold leakage out, so its search rows do not see this. In a scratch run of the RTL in Icarus around a node model whose held sample relaxes with about 43 us at ff_hot (0 dBm into 5 kohm, reset code 8, LP and LS at 1.08, CLK at 32.768 kHz), every firing read rose and the search stopped at code 8 against a best of 5; with an ideal hold it landed on 5, and at 10 MHz within one code. The datasheet gives the search as met at 10 MHz, and the CLK pin states the loss at 32.768 kHz.

**Double clock edges.** An adc_bridge with in_low below in_high gives an unknown level in between, so each CLK rise reached Icarus as two edges. The bridges use a single 0.4 V threshold.

**No reset edge at time zero.** A reset held low from time zero gave no edge to the flops. BIASOK passes through a `buf` primitive inside the RTL.

**Comparator offset and droop, open.** With mismatch the offset was about 10 mV in either SWAP state, against 1.2 mV to 2.5 mV with mismatch on the input pair alone, and the held sample drifts 6 mV in 2 s at tt. The swapped pair therefore tied for any step inside about 10 mV. Neither a weaker tail nor larger swap switches moved the offset. The droop is still open, and so is what is left of the offset (below).

**Comparator offset from the latch pair.** Scratch decks at tt with mismatch on one group of devices at a time put the offset on XM3 and XM4: up to 18 mV from them alone, against 1.5 mV to 3.6 mV from the input pair alone, 3.9 mV from the swap switches and under 2 mV from every other group. A 10 mV threshold step on XM3 moved the offset by 16 mV. With VSTORE as the common mode, P and Q fell to within a few tens of mV of TAIL before XM3 and XM4 conducted, so the input pair was in triode at the decision and gave no gain ahead of the latch. 400 fF on P and on Q (XCP, XCQ) lets them integrate the pair's current while it is still saturated, which brings XM3's weight down to about 0.45. XM3 and XM4 went to 16 um by 1 um and the input pair to 24 um by 1 um, and XMR3 and XMR4 were widened to 0.6 um to keep about 15 ns of precharge on the new capacitors. A longer XM3 alone does not help, since the kit's NMOS threshold falls with length and it then conducts earlier. Over the three tt samples the offset went from 11.4 mV at most to 1.6 mV (SWAP low 1.08, 0.02 and 0.37 mV, SWAP high -0.61, 0.55 and 1.60 mV, `signoff sim signoff/boxtide.toml comparator --corner tt`), so it is below half the smallest step between neighbouring codes but still above the 1 mV row. The droop (-6.2 mV at tt) and the idle current (1.13 nA at tt against 1.09 nA) barely moved. The input pair and the swap switches' kick now set most of what is left, and during a firing HOLD dips about 70 mV rather than 36 mV, recovering at reset. The attempts, as the rms and largest offset over seeds 1 to 6 at tt in scratch decks (seeds 1 to 3 give the bench's samples exactly): 400 fF with XM3 at 8 um by 1 um 1.79 and 3.83 mV, the same with the pair at 24 um 1.69 and 3.64 mV, with 800 fF 1.76 and 3.55 mV, XM3 at 16 um (kept) 1.52 and 2.57 mV, XM3 at 32 um 1.33 and 2.23 mV, and the pair at 48 um 1.47 and 2.42 mV. The larger ones gain little for their area and a slower decision.

**Comparator offset at ss_cold.** The offset had been measured with mismatch only at tt. At ss_cold, where the 0.8 V node leaves the input pair the least headroom, the same three seeds give 0.26, -0.39 and -0.04 mV with SWAP low and -0.80, 1.06 and 1.09 mV with SWAP high (`signoff sim signoff/boxtide.toml comparator --corner ss_cold --samples 3`, schematic), so the slow cold corner is no worse than tt (1.62 mV at most). The offset rows keep their samples at tt, since the sign-off has no CPU to spare. The model's search with these firing thresholds first did not run, because the model bench's detector deck with mismatch at ss_cold stopped: in sample 1 BIASOK stays above half the node down to the deck's ramp end at 0.1 V (it still reads 0.118 V with the node at 0.110 V), so there was no falling point to take. The bench now resets the model's code at the ramp's end in that case and says so; BIASOK then drops later than the model assumes, which only matters once the node has fallen far below READY's falling threshold. With that, sample 1 gave firing thresholds of +0.352 mV and -0.820 mV and the search landed within one code at 0 dBm in all six cases, while at the lowest powers with CLK at 32.768 kHz three of six cases ended in a brown-out at code 14, as in the `search` row (`signoff sim signoff/boxtide.toml model --corner ss_cold --samples 3`, outside CI, on commit db91ccd, whose core had stage 2 in the isolated p-well that was later taken out). Samples 2 and 3 stopped in the detector's trim with BIASOK low before the trim ramp, the reference's late start that `crossing_detector` lists at ss_bcs_cold. A reference whose BIASOK never falls on a slow brown-out also leaves the logic without a reset when the node comes back; that stays listed (`biasok_brown_out`).

**Detector trim stopped by its own start.** The trim runs began at 0.65 V from an operating point and demanded BIASOK high 19 us later. With mismatch at ss_cold that failed in two of three samples for two reasons. In sample 3 the operating point at 0.65 V settled in the reference's unstarted state, although BIASOK rises at 0.565 V on a slow ramp from 0 V. In sample 2 BIASOK needs 0.723 V on that ramp, so it is low at 0.65 V whatever the start, which does the circuit no harm because READY's thresholds lie above 0.76 V. Each trim run now ramps from 0 V at 1 mV/us, as a slow power-up does, up to 1.3 V, and fails unless BIASOK rises at least 50 mV of ramp before READY, so that VREF has settled when the threshold is read. The longer ramp is needed because sample 3's untrimmed threshold is 1.171 V. At the three locked corners the trim codes and thresholds are unchanged (16, 7 and 23, with 0.90338 V, 0.90395 V and 0.91393 V). At ss_cold with mismatch all three samples now trim, to 0.905 V to 0.973 V. Sample 3 reaches only 0.973 V at code 0, the bottom of the trim range, because its untrimmed threshold sits 18% above the nominal 0.996 V (`signoff sim signoff/boxtide.toml detector --corner ss_cold --samples 3`, schematic, outside CI, since the mismatch rows take their samples at tt). With every sample trimmed, the model's search ran on all three (`signoff sim signoff/boxtide.toml model --corner ss_cold --samples 3`, outside CI, on commit 49e3063). Samples 1 and 2 land within one code at 0 dBm in all six cases. Sample 3 does not: its falling threshold sits at 0.818 V, 53 mV above the nominal 0.765 V, and with LP and LS at 0.92 the probes of the search drop the node through it 17 times, so the search stops at code 3 (32.768 kHz) and code 11 (10 MHz) against a best of 10. Its firing thresholds of -0.117 mV and +1.055 mV play no part. What would mend it is a wider trim range in the detector, which is not built.

**Firings lost to the time step.** After the latch change, the model's firing-threshold bisection stopped with "timestep too small" at the first firing of tt sample 1 with SWAP high (`signoff sim signoff/boxtide.toml model --corner tt`), and a comparator bench sample at ss_cold read fell at a 3.75 mV step but rose at 1 mV and at 5 mV. Both decks allowed steps of 20 ns through a firing that takes a few nanoseconds. Both now allow 1 ns at most, as the model must take the thresholds by the comparator bench's own method. The tt sample-1 deck then reads rose at a zero step, in line with the bench's -0.61 mV for that sample, and each firing run takes about 4 s in place of 1.3 s. In the next sign-off run (`.ci/run` on a fresh clone, 1986 s of sign-off on 8 cores) the model's bisection at ff_hot stopped the same way with 1 ns steps, where 0.5 ns, 2 ns, 5 ns and 20 ns all ran, while the tt sample had run only with 1 ns. Which step sizes trip ngspice at a firing looks arbitrary, so the bisection runs such a firing again with 0.5 ns and then 2 ns steps and fails only if all three stop. The comparator bench ran every corner and sample with 1 ns and keeps the one step.

**Logic without ports in a clone under a dotted folder.** A `.ci/run` in a clone under a folder named `ci3.ZH7d` stopped every whole-circuit run of `top` and `sense` with "the bank got code 0", and ngspice warned "mismatched XSPICE/co-simulator input counts: 9/0". Icarus through `d_cosim` found no ports in `build/calibration.vvp` when a folder in its path held a dot. The same deck ran with the logic at a path without one, or copied into the run folder and named `./cosim_calibration`, which is how signoff names it in the `calibration` bench. The whole-circuit decks now copy the logic into the bench folder under that plain name, and every ngspice run starts in the bench folder.

**Whole-circuit runs too slow.** A strap expression `1e12 * floor(trim / 1) % 2` parsed as `(1e12 * floor(trim)) % 2`, which shorted VSTORE through 2 ohm and collapsed it in 2 ns. With that fixed the whole circuit ran at about 1.2 s of CPU per ns, five times the plan's figure. The 32-tap mux tree of the first detector was replaced by five shorted segments (155 to 26 devices), but the logic's 17 kit buffers and the comparator's gates still cost about half of every step. At 10 MHz the search's first pair fires 78 cycles after CODE_LOAD falls and a step needs a second pair, 155 cycles in all, so `top` stops at 300 ns and the decisions are left to the `calibration` bench and `make calibrate`.

## Layout

The core is drawn by `layout/harvester_core.tcl`, which places the kit's Magic device generators and wires them. `make layout` runs it in batch Magic and writes `build/layout/harvester_core.gds`. The axis between SECP (left) and SECN (right) is vertical, and every half is drawn once for each side with the generator cells mirrored. From the bottom edge up, the core contains the 1.35 pF VMID capacitor on the axis, the lower VSS rail, stage 1 (an NMOS under a PMOS on each side, gates joined between them), the VMID rail, stage 2 with its 150 fF coupling capacitors beside it, the VSTORE rail, the four plate bias drivers, the upper VSS rail, the four bias lines and the bank. The bias resistors stand beside the bank, four on each side.

The bank has five rows (bit 3 in the bottom two, then bits 2, 1 and 0). Each row has one switch on the axis and its unit capacitors on either side, four to a row at most, with the capacitors of a row on one metal 5 bottom plate. A row's switch is a single device as wide as the row's units in parallel (two fingers of 3 um for each unit), which LVS merges back into the schematic's unit switches. Its drain bar reaches the SECP-side plate and its source bar the SECN-side plate. The two bit-3 plates of a side are joined at their outer edge, where the bias resistor's track also lands.

SECP and SECN are TopMetal2 spines (3 um wide, 6.6 um either side of the axis) from stage 1 up to the bank, where each widens into a TopMetal2 plate over its side's capacitor rows with a TopVia2 on every top plate. A short TopMetal1 strip joins the stage-1 output stacks, and the coupling capacitors' top plates reach the spines on 2.2 um TopMetal1 links. Each stage's cross-coupling is a metal 4 strap from the other side's output to the joined gates. The two straps of a stage have equal length and layer and sit 1.4 um apart in height, because they cross on the axis.

| Port | Layer | Where |
|---|---|---|
| SECP, SECN | TopMetal2 | bottom of the spines at stage 1, 6.6 um either side of the axis |
| CODE0 to CODE3 | Metal4 | top edge, on the axis |
| VSTORE | Metal3 | rail above stage 2 |
| VSS | Metal3 | lower rail, also carried up both edges to the upper rail; the substrate |

Every device size is taken from the `size` table at the top of the script, in the same units as the schematics (`w`, `l` and `ng` for transistors, `w` and `l` for capacitors and resistors). A change to `spice/tuning_bank.spice` or `spice/rectifier.spice` is a one-line edit there, for instance `stage_n {w 4 l 0.13 ng 2}`. Rows, rails and device spacing follow the generated sizes. The capacitors' positions follow their widths, the row pitch follows the widest row switch, and the bias resistors stay centred beside the bank. The resistors (42 um) are already taller than the bank (28 um) and reach about 7 um below it, over the bias lines, so a longer resistor would need its own place.

![Harvester core layout](layout.png)

The figure was rendered by `$PYTHON_EXE doc/layout_png.py` (KLayout) from the GDS that `make layout` wrote from this tree.

DRC (`signoff run signoff/harvester_core.toml --only drc`) is clean in the kit's KLayout deck, and LVS (`--only lvs`) matches. The extracted core has not yet been simulated in the harvest bench (see the last note below).

### Wiring capacitance

The table gives the wiring capacitance of each net in `build/extracted/harvester_core.spice` (written by `signoff extract signoff/harvester_core.toml harvester_core`): the sum of every extracted capacitor that touches the net, with the cap_cmim devices left out, and in brackets the part of it to VSS. The first column is the layout before the bank was folded into rows (one unit a row, 15 rows, trunks from the bottom edge).

| Net | One unit a row (fF) | Five rows (fF) |
|---|---|---|
| SECP | 53.4 (26.9) | 26.6 (13.6) |
| SECN | 53.4 (27.0) | 26.6 (13.6) |
| xbank_b0p, b0n | 15.8, 14.8 | 7.5, 6.5 |
| xbank_b1p, b1n | 21.8, 19.8 | 12.1, 11.1 |
| xbank_b2p, b2n | 26.8, 22.7 | 18.9, 17.9 |
| xbank_b3p, b3n | 41.2, 32.9 | 29.9, 27.8 |
| CODE0 to CODE3 | 24.9, 36.5, 40.0, 37.4 | 11.7, 15.5, 17.9, 20.9 |

SECP and SECN are still above the 15 fF to 20 fF that the tank can take. Half of each is to VSS, mostly along the spine, which is 54 um long because the drivers, the upper VSS rail and the bias lines lie between stage 2 and the bank. Placing the bank directly above the VSTORE rail, with the drivers above it, would shorten each spine by about 25 um. The next largest parts are 4.0 fF to xrect_vmid, 2.5 fF to the bit-3 plate under the TopMetal2 plate, 1.8 fF between SECP and SECN and 1.7 fF to the stage-2 plate. Of the bit-3 plates' 29.9 fF, 14.0 fF is between b3p and b3n inside the row switches, whose interleaved source and drain straps couple across each finger. That part sits in series with the off capacitors rather than on SECP.

**Stage 2's NMOS over 1.6 V to their bodies.** With the node near 1.3 V at 0 dBm, AP and AN peak about 0.42 V above VSTORE, and stage 2's NMOS (MN3, MN4) had their bodies on the substrate, so the harvest probe read 1.72 V drain-to-body at ss_cold (1.66 V at tt, 1.58 V at ff_hot), over the 1.6 V of the kit's model card. Both now sit in an isolated p-well tied to VMID, their own source, by their guard rings, inside a deep n-well (Magic's dnwell, the kit's nBuLay) ringed by NWell on VSTORE, so the well junctions stay reverse-biased by VSTORE less VMID and by VSTORE. The NWell ring is kept under 3 um wide and joins the PMOS wells through a narrow bridge on each side, because the process generates nBuLay under any wider NWell and NBL.b wants 1.5 um to it. With the body on the source, stage 2 also loses its body effect, and the extracted efficiency at 0 dBm rose from 20.6 %, 21.2 % and 17.8 % to 23.2 %, 24.0 % and 20.1 % at tt, ss_cold and ff_hot. The probe now takes every terminal, the gate too, to each device's own body: the largest is 1.21 V at ss_cold and 1.08 V at ff_hot, on stage 1's NMOS (project row `rectifier_vdb`, at most 1.5 V). DRC is clean, LVS matches, and the dropped via still fails LVS (`signoff run signoff/harvester_core.toml` on commit 533528a, SIGNOFF PASS). Magic's extraction gives no well diodes, so the p-well to deep n-well and deep n-well to substrate junctions are not in the netlist; both sit between DC nodes (VMID, VSTORE and VSS, with 1.35 pF and 1 nF on them), so they add no load at the carrier, and their reverse leakage is left out of the quiescent figures. The well was taken out once, when runs on a machine that had slowed about twice seemed to put a 2.4-fold cost on it; timed again side by side on one quiet machine, the `harvest` bench at tt took 267 s of CPU with the well and 266 s without it, and the `shunt` bench 81 s and 80 s (`signoff sim signoff/boxtide.toml harvest --corner tt`, on commits 533528a and d1eb0fb), so the well went back in.

**Resistors missing from LVS.** Magic wrote the eight rhigh resistors without EXTBlock (111/0) and nSD (7/0), so the extraction found no resistors and every bias net was open. The script now adds both layers to each rhigh cell of the GDS through KLayout's Python module. Growing only the poly heads by 0.18 um left the body uncovered and failed Rhi.a and Rhi.f, so the script copies the kit's own rhigh cell: poly heads and body grown by 0.18 um, plus the salicide block.

**Generator gate pads against the source and drain straps.** With one gate contact the generator places the guard ring too close to the channel (pSD.j), and on a finger under 1.5 um its gate pad sits 0.19 um from the source and drain straps (M2.b). Every device therefore has gate contacts at both ends, and fingers under 1.5 um get our own source and drain pads, kept 0.21 um clear of the gate pads.

**Notch at the gate strap.** A 0.3 um gate strap on a bar whose middle is 0.31 um wide left a 5 nm notch, and its end cap reached to 0.2 um from the drain straps. Both showed as M2.b. The strap is now exactly as wide as the bar's middle and starts at the bar's centre line.

**Bit 0 plate open.** Bit 0 has a single row, and its resistor tab was placed half a row pitch above that row, off the plate. LVS showed the bit's plate and its resistor end as separate nets. A single-row bit now has its tab at the row's height.

**Harvest bench on the extracted core.** `signoff sim signoff/harvester_core.toml harvest --corner tt` stopped in the first ngspice run with ".ic syntax error". The flat extraction names the rectifier's inner nets `xrect_vmid`, `xrect_ap` and `xrect_an`, while `benches/harvester.tcl` sets initial conditions and writes data on `xfe.xcore.xrect.vmid` and `xfe.xcore.xrect.ap`. The bench has to name those nets in the extracted form before an extracted efficiency exists.

**TopMetal1 pads too close at stage 1.** Without the TopMetal1 columns, the TopVia2 pads of the stage-1 output and cross-coupling stacks stood 1.4 um apart, and DRC reported three TM1.b errors at x = +-6.6 um. A 2 um TopMetal1 strip over the stage-1 height now joins them.

**Stale GDS after a trial run.** A trial copy of the script run by hand wrote `build/layout/harvester_core.gds`, and `make layout` then found the GDS newer than the script and kept it, so DRC (TM2.b) and LVS both ran on the trial layout. Touching `layout/harvester_core.tcl` (or removing `build/layout`) before `make layout` rebuilds it.

## Calibration logic and the model

**Search stopped at the reset code.** Settling ended on the first tie at a 4-cycle dwell, and a short dwell always ties. The dwell now doubles from 32 to 65536 cycles while the pairs tie, and the search stops on a tie only at the longest dwell. Steps taken on a single pair went wrong on a drifting node: in a first-order node model in Icarus, 15 of 96 cases landed more than one code off, all at 10 MHz (for example best 3, landed 7, at a 1 ms time constant). A step now needs a second pair, with c+1 held and c-1 compared, reading the opposite way. With it, no case was off.

**Search stopped on a reversal before the node had settled.** In the logic bench's long-dwell case (-12 dBm into 1 Mohm on the tt plant table, CLK at 10 MHz, the node held at 1.2 V at the model's best code 6 by a 1.368 uA source, since no code holds it at -12 dBm) the search stepped from 8 to 7 at a dwell of 2^12 cycles, from 7 to 6 at 2^13, and a reversal at 2^14 cycles (1.64 ms) raised DONE at code 6. The code was right, but the last dwell covered only 1.6 time constants of 1 nF into 1 Mohm against the three the bench asks for. A reversal below the longest dwell is now checked again at a doubled dwell, as a tie is, and raises DONE only at 65536 cycles. Every case of the bench then passes (`signoff sim signoff/boxtide.toml logic --corner tt`, failures 0). The cost is search time: every search now ends at the longest dwell, about 525000 cycles, 16 s at 32.768 kHz and 52 ms at 10 MHz.

**Reset held from time zero.** With BIASOK low from its declaration, the RTL left every output unknown, because the reset gate's time-zero edge came before the flops waited for it. The gates carry a 1 ns delay that synthesis drops (`logic` bench, tt).

**Clock-gate latch after Yosys.** The reset branch of the latch became part of its enable. A release with CLK stopped high then raced the latch against its own data and clocked the flops just out of reset. The reset now clears the latch through its data input. The mapped logic has 319 cells (it had 348).

**Brown-out in the testbench overshot.** The first brown-out case raised a 1 mA draw and waited for READY, which fell only at the model's next poll, scheduled for the settled node up to 1 ms later. By then the node had reached -3 V and BIASOK had reset the code. The testbench now calls the model's `advance()` every 100 ns while it changes the draw.

**Rectifier table floor.** The model's rectifier grid first started at 0.3 V of amplitude and 0.85 V of node and clamped below, so the model could not rank codes where the secondary swings less (at -12 dBm with the node above about 1.2 V every code drew the same current), and the efficiency against source power read zero below -10 dBm. The grid now runs from 0.15 V of amplitude and from 0.1 V of node. At the small amplitudes VMID does not settle within three 120 ns passes: its value at the end of a pass does not depend on where the pass started, but it still drifts by 20 to 2000 mV/us over the last 300 cycles, as in the sensitivity bench where the stage-2 pair sits latched. Those points are taken from the last pass, and the model bench prints their count (`rect_unsettled_points`).

**Model optimistic against the transistors.** At 0 dBm the model's efficiency sits 0.5 to 3 points above the front end on transistors at the same node, more so away from the best code: 2.39 points at tt and 2.97 at ss_cold in the worst of the ten comparisons (`signoff sim signoff/boxtide.toml model --corner tt`, `--corner ss_cold`). The model takes the core's differential admittance only and the rectifier's fundamental, while the coil is not balanced (the interwinding capacitance ties RFIN to SECP alone) and the rectifier's harmonic currents flow in the tank. Neither is modelled yet.

**Model's detector at the middle trim code.** The model built its detector at trim code 16 at every corner, so its falling threshold was 0.725 V at ff_hot, where the detector bench's 25 C trim picks code 23 and the trimmed detector falls at 0.798 V. The trim search is now one procedure (`benches/detector_trim.tcl`) that the detector bench and the model bench both run at the corner, and the model builds its detector at that code: 23 at ff_hot (falling 0.798 V), 16 at tt (0.774 V) and 7 at ss_cold (0.761 V) (`signoff sim signoff/boxtide.toml model --corner CORNER --samples 0`).

**Release repeats at a reset code that cannot hold the load.** On the model at ff_hot with LP and LS at 0.92 the best code at 0 dBm is 15, and the reset code 8 settles at 0.753 V into 5 kohm, below the trimmed falling threshold (0.798 V), so every release at code 8 ended in a brown-out before the first pair at either CLK. READY falls while the sensor is off, with CLK stopped, so the answer has to need no CLK. A READY fall that comes before the search has moved its base since the release now steps the base along a coarse sequence of four codes, clocked by READY's fall itself, and the next release starts there. A search that has stepped, or finished, keeps its base through a brown-out as before. With the sequence 8, 14, 3, 11 the ff_hot case releases once at 8, once at 14, and lands on 15 at both CLK rates, and the logic bench's new case on the ff_hot plant table (`tests/cases/plant_ff_hot.txt`) passes (`signoff sim signoff/boxtide.toml logic --corner tt`, failures 0). The first sequence tried was 8, 12, 4, 14, which also lands at 0 dBm; 14 comes second in the one kept because the best code climbs the bank when the coil comes out small and at the fast hot corner.

**Search at the edge of sensitivity.** The search also runs at each shift's lowest power at which the model's node at 1.0 V rises into 1 Mohm at its best code (0.5 dB steps from -20 dBm): -10.0, -9.5 and -9.5 dBm at tt, ss_cold and ff_hot with LP and LS nominal, and -9.5 to -10.5 dBm with them shifted (`signoff sim signoff/boxtide.toml model --corner CORNER --samples 0`). It lands within one code there in every case but two: with LP and LS at 1.08 and CLK at 32.768 kHz, at tt (-10.5 dBm, best 4) and ss_cold (-10.0 dBm, best 3). There the reset code cannot hold 1 Mohm, the node falls through the falling threshold within the first 1 ms dwell, and the coarse step goes to 14, where the node cannot climb back to the rising threshold even with the load off, so no release follows. At 10 MHz the search steps down before the node falls. Six orders of the coarse sequence were run on the model tables of the three corners (8, 14, 3, 11; 8, 12, 4, 14; 8, 6, 10, 4; 8, 10, 6, 12; 8, 4, 12, 14; 8, 3, 14, 11), and each missed two to four of the 36 cases at 0 dBm and at the lowest powers: a first step upward strands the low best codes, a first step downward the high ones. A step that needs no release would need a clock while READY is low, which the sensor cannot give, so these two cases bound the row and stay listed.

**Stored code lost where BIASOK gave no reset.** The whole-circuit benches start with BIASOK high by initial condition and set the code through CODE_LOAD, so the logic never sees a reset. With the coarse sequence the code on the bank came from the coarse index, which stayed unknown, and a run of the `sense` bench at -9.5 dBm got code 11 on the bank where 8 was loaded. CODE_LOAD now clears the coarse index asynchronously and marks the stored code as taken at index 0, so a stored code sets CODE with or without a reset. `top` at tt gives 21.06% with the loaded code 7 on the bank (`signoff sim signoff/boxtide.toml top --corner tt`), and the logic bench passes (failures 0).

**Model stalled with READY low.** A poll of the model's node was scheduled for when the node would have moved by a millivolt, and a node within a hair of settling scheduled its next poll hours ahead. With CLK stopped nothing else advanced the node, so after a brown-out the model never released again, and the new logic bench case stalled. Polls now come at least every millisecond.

**Code read at DONE's edge.** The model's search testbench read CODE in the same time step as DONE rose, before the step onto the range end that comes with it, so a search that ended by stepping to code 15 was read as 14. It now reads CODE a nanosecond later.

**Loop closed on transistors.** `make calibrate` runs the whole circuit with the core extracted, released at the reset code 8 at 0 dBm into 5 kohm with CLK at 10 MHz, through the search's first comparison pair, and writes `doc/calibrate.md`. The run now in the record was made on commit 1b16246, which has the comparator's latch change, the coarse sequence and the plates on VMID; the tree since then adds the shunt, which draws 2.3 nA at 1.0 V at tt against the 200 uA of the 5 kohm load. At tt the node went from 1.017 V to 1.025 V while c-1 (code 7) was tracked and fell to 1.013 V and 1.010 V at the two firings at c+1 (code 9). Both firings read fell, and the logic kept c+1 for the second pair with c-1 as the better side, as the swept best code 7 says. The 7.9 us run took 10336 s of ngspice CPU, 1.31 s per ns, on a machine loaded with other runs (0.97 s per ns on commit b3ecb55, before the latch change). The node moved about 11 mV between the sample and the firings, some ten times the largest offset left in the comparator's samples.

**Model slow in Icarus.** The first model integrated the node in steps of half its time constant between polls, so a search at 32 kHz with 2 s dwells took 48 s. A step that starts within a millivolt of where the node heads now runs to the next event, the polls come when the node would have moved by a millivolt, and the same search takes 4 s.

**Bank-bit fault caught by the bank, not by the search.** The planted fault swaps the capacitors of bank bits 1 and 2 (`tests/faults/bank_bits_swapped.patch`, in the layout and the schematic alike), so the capacitance falls from code 3 to code 4. The `bank` bench prints the core's capacitance at every code from an AC run of the extracted core, and the project row `bank_monotonic` holds its smallest step above 0 fF. Clean, the smallest step is 3.05 fF at tt, 3.49 fF at ss_cold and 2.62 fF at ff_hot. With the fault it reads -11.42 fF at tt (`signoff sim signoff/boxtide.toml bank --corner tt`), and the bench takes seconds. The fault also moves the model's search. On a patched copy at 0 dBm the search lands 3 codes off at tt (LP and LS at 1.08: best 2, landed 5) and at ff_hot (nominal: best 13, landed 10), against 1 and 0 codes on the tree (`signoff sim signoff/boxtide.toml model --corner tt --samples 0` and `--corner ff_hot`), so `search_0dbm` would catch it too. The sign-off's fault check runs the bench of the row it names at every corner, and the model bench at three corners costs more CPU than the sign-off has left, so the fault stays on `bank_monotonic` and the search catch is listed.


**Logic at the lowest VSTORE.** The flow times the logic on the 1.08 V Liberty alone, but READY stays high down to the detector's falling threshold, 0.765 V at ss_cold (0.9039 V rising less 138.8 mV of hysteresis in the `detector` bench). The `logic_low` bench maps `rtl/calibration.sv` onto the kit cells as the idle-current runs do (373 cells) and runs their transistor netlists at ss_cold with a 0.765 V supply and CLK at 10 MHz. OpenSTA on the mapped netlist with the slow 1.08 V Liberty (`tclsh records/logic_paths.tcl`) puts the longest paths at 2.2 ns to 2.8 ns. They run from `dwell_log` and `count` through the dwell comparator (`count` against 2^`dwell_log` - 1) into the `count` and `state` flops, and from `count[0]` through the incrementer to `count[15]`. The search's decision (`first_rose`, `reverse`, `forward_rose`, `moved` and `taken` into `stepped` and `base`) follows at 1.4 ns to 2.2 ns. A transient of the netlist costs about 20 CPU-seconds a cycle, so the 393000 cycles from release to the longest dwell are out of reach. The testbench (`benches/calibration_low.sv`) therefore runs the RTL in Icarus from a reset and CODE loaded at 14 through ties from the 32-cycle to the 32768-cycle dwell and a first pair at 65536 cycles, and a zero-delay Icarus run of the same gate-level netlist gives every flop's state two cycles before that dwell ends. ngspice starts there, with each flop's slave latch set by `.ic`, and runs 21 cycles:

- `count` reaching 0xFFFF against `dwell_log` 16, which turns the comparator on all 16 bits,
- the second pair, which steps onto code 15, raises DONE and stops the gated clock,
- CODE_LOAD of code 15, which the search clamps to center 14 and so probes code 13,
- a READY fall, which steps the coarse sequence to code 14, and a BIASOK fall.

Every output sampled 1 ns before each CLK edge matched the RTL (`mismatches` 0 in 21 cycles), and the latest output settled 7.1 ns after its CLK edge, so 10 MHz holds with a wide margin and no lower CLK was needed. The incrementer's full carry (0x7FFF to 0x8000) is not in the window. At reltol 1e-3 ngspice stopped with timestep too small at the first CLK edge, so the deck keeps the corner's 1e-4 with steps of up to 10 ns. The bench took 7.4 CPU-minutes (445 s), more than the 3 aimed for (`signoff sim signoff/boxtide.toml logic_low --corner ss_cold --samples 0`). Figures come from the same command.

**Logic that sleeps after DONE, tried and not taken in.** The logic leaks 1018 nA idle at ff_hot, so a two-domain version was drawn up: the search on a rail behind one lv PMOS header (20 um by 0.5 um in four fingers, where the product of on-resistance and off-current was lowest among 0.13, 0.5 and 1 um), and 28 always-on cells on VSTORE that hold CODE in four keepers, hold DONE in a sleep flop, clamp the core's outputs, and wake the core on BIASOK low, READY low or CODE_LOAD, after which it reloads the kept code. The logic bench passed with it (0 failures, 0 unknown outputs, and the wrong-direction fault still caught), and the flow closed with 28.0 ns of setup slack. Asleep at 1.0 V it drew 3.09 nA at tt, 0.29 nA at ss_cold and 126.3 nA at ff_hot, against 100 nA at ff_hot, because each always-on flop leaks about 12 nA there. Latches in place of the sleep and isolation flops gave 121.7 nA but the flow's hold repair ran out of buffers, and clamps in place of the keeper muxes gave 102.3 nA but ngspice stopped with "timestep too small". The transistor-level idle runs also needed 5 ns steps through the sleep entry and cost about 17 CPU-minutes over the three corners, which the sign-off's 180 CPU-minute budget does not have. It was not merged, and `logic_sleep` stays open. A version under 100 nA needs fewer always-on storage cells or a lower-leakage keeper.

## Sign-off time

**Sign-off over its CPU budget.** A sign-off of both configurations of the tree at fa89070, side by side on 8 cores, took 232 CPU-minutes and 1890 s of wall time (`boxtide` 12,592 s of CPU, `harvester_core` 1,320 s), against 180 CPU-minutes. Every command bench ran up to three ngspice processes at once on the one core that the sign-off's scheduler gives it, so about 24 processes shared 8 cores and the wall time hid the CPU. By bench, the ngspice runs took 3,699 s in `model`, 3,609 s in `sense`, 1,445 s in `top`, 1,279 s in each configuration's `harvest` and 1,199 s in `comparator`. The changes below keep what each bench measures, and each was checked against that run's figures with `signoff sim signoff/boxtide.toml BENCH` at the corners named.

- Each bench now runs its decks one after another on its own core.
- The comparator's firing runs lasted 3.8 us, most of it idle. The operating point already holds the sample, so SAMPLE opens at 20 ns and CMP_CLK fires 710 ns after the node step (seven time constants of 100 ohm on 1 nF), 1.16 us a run. The offsets moved by at most one bisection step (0.015 mV) at tt and its samples and at ss_cold. At ff_hot the nominal offset moved by three steps (-0.066 mV to -0.022 mV), because the sample is now held 0.84 us before the firing instead of 1.5 us and HOLD droops at about 50 nV/ns there. The model's firing thresholds did not move at any corner or sample. The hold test had shared every firing run as a second comparator, so it is now a deck of its own (`benches/hold.sp`). Alone it reads -5.31 mV at tt against -6.20 mV inside the old deck, and -158 mV and +2.0 mV at ss_cold and ff_hot as before. These figures are below what the solver resolves at its default ABSTOL, so they are listed, not trusted.
- The 0 dBm code search is a hill climb from codes 3, 7 and 11 in steps of 4, 2 and 1 (`measure::climb_codes`, with tcltest cases over every single-peaked curve), seven or eight runs in place of ten. It found the same best codes and figures at every corner.
- `harvest` settles the best code first and scales its neighbours' first guesses by what it found, since the short search runs read every neighbour's net current low by about the same share. At tt this saved one 300 ns run and at ss_cold two. The efficiency moved within the 1% start band: 20.70% at tt (20.80% before), 21.92% at ss_cold (21.81%) and 17.79% at ff_hot (17.82%).
- `sense` settles VMID in at most two 300 ns passes from an operating point, and the last pass of each code is its run of the front end alone, in place of three UIC passes, two 1.5 us passes and a separate run. Its -12 dBm sweep runs 40 ns a code, which found code 15 at every corner as 60 ns runs did. A code counts as settled once VMID moves less than 5 mV in a microsecond over the last 600 cycles or over the whole pass, or once the charge that VMID's own 2 pF still takes is at most 5% of the node's net current. Otherwise the figure is taken from the last pass with that charge printed as a bound. The bench now gives a figure at tt too: -1.167 mV/us, with ss_cold at -1.085 mV/us and ff_hot at -2.421 mV/us, and bounds of at most 0.263 mV/us. Passes of 200 ns were tried and cut about 100 s a corner, but the bound grew to 0.46 mV/us at tt, so the passes stay at 300 ns.
- The model's rectifier points run 100 ns in place of 120 ns, and a point stops once a pass ends within 1 mV of where the pass before it ended. Only the unsettled points at 0.5 V of amplitude moved. At 80 ns the agreement did not move either, but three more points stayed unsettled at tt, so 100 ns stays. The agreement runs were tried at 100 ns from the old start, with VMID at half the node. That lowered the transistors' efficiency by up to 0.12 points at ss_cold and took the agreement there from 2.968 to 2.998 points, so that change was dropped.
- Two more cuts were tried and dropped. The 0 dBm search in 40 ns runs found the same best codes and saved about 50 s at ss_cold and ff_hot, but its poorer guesses cost two more 300 ns runs at tt. The agreement runs at 100 ns started with VMID where the rectifier table puts it at the model's amplitude read the same as from half the node (20.82% against 20.81% at ss_cold, code 8), so the shortfall against 150 ns is not VMID's.
- The idle logic transient takes steps of up to 200 ns in place of 50 ns. Both gave 25.16 nA at tt (the model bench's tt idle deck, run both ways outside the benches), in three quarters of the time.

With these, `.ci/run` on a fresh clone with an empty HOME took 1519 s of sign-off wall time on 8 cores and 171 CPU-minutes, against 1890 s and 232 before. A second run after the VMID passes were tidied, with the same figures, took 1336 s and 149 CPU-minutes, so the CPU that a run reports moves by more than a tenth with the machine's load. The worse of the two leaves 9 CPU-minutes under the limit, so the next long bench will need room made for it.

**Model's set-up in Icarus.** After the model bench gained its trim, low-power and -12 dBm searches, a sign-off on a quiet machine (commit 1ee4361, with one long record beside it) took 1592 s of wall time and 167 CPU-minutes. The model bench ran 34 Icarus runs at each nominal corner and 21 at each sample, and each spent about 3.5 s filling its charging tables before the search began: 16 codes by 81 node voltages, each a fixed point of the secondary amplitude with a whole 8-node phasor solve at every pass. The network is linear and only the load across the secondary changes from pass to pass, so the model now solves the network once for its Thevenin equivalent there (its open-circuit voltage per volt of source, and the impedance seen there with the source at 0 V) and takes each pass's amplitude from it. Whole solves remain where the input power and return loss are printed. On the tables of an earlier sign-off run (commit 9a010f9) eight runs at tt, ss_cold and ff_hot (searches at 0 dBm, at -12 dBm and at the lowest power, a power point and the lowest-power search) printed the same to the last digit, and the model bench at tt gave the same figures (`signoff sim signoff/boxtide.toml model --corner tt --samples 0`) with its Icarus part down from 130 s to 26 s. Over the three corners and three samples this saves about 8 CPU-minutes.
