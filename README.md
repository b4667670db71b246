# Boxtide

Boxtide is a 5.8 GHz RF energy-harvesting front end on IHP SG13G2. It takes the antenna's single-ended signal from -20 dBm to 0 dBm and charges a battery-less sensor's storage capacitor (VSTORE, 1 nF, 0.8 V to 1.3 V). A 1:2 transformer matches the 50 ohm source and splits the signal, a 4-bit capacitor bank tunes the secondary, and a two-stage cross-coupled rectifier charges VSTORE. A nanoamp reference and a supply detector release the load once VSTORE passes 0.9 V, and a StrongARM comparator lets the calibration logic hill-climb the tuning code.

```
          RFIN  Cser  +-------------+ SECP +-------------------------+ VSTORE
 50 ohm --o-----||----| transformer |------| tuning_bank | rectifier |--o-----+-- 1 nF (external)
 source   RFGND       |  1:2 balun  |------|  4-bit MIM  | 2 x CCDD  |  |     |
                      +-------------+ SECN +-------------------------+  |  +----------+ VLOAD
                      (no centre tap)            ^ CODE[3:0]            |  | detector |--o--> sensor
                                                 |                      |  | + switch |
          CLK, CODE_IN ->+-----------------+     |  +-------------+     |  +----------+
                         | calibration (SV)|-----+  | comparator  |<----+     ^ IBIAS VREF BIASOK
                         | hill-climb      |<-------| StrongARM + |     |  +-----------+
                         +-----------------+  ROSE  | sample cap  |     +--| reference |
                          reset = !BIASOK           +-------------+        +-----------+
```

## Results

Every figure below comes from one sign-off run of commit f51fad4 on 2026-12-23 (`.ci/run` on a fresh clone with an empty HOME, which runs `signoff run signoff/boxtide.toml` and `signoff run signoff/harvester_core.toml` side by side), except where a paragraph names another run. That run shared the machine with one other job for its first half, and took 2020 s of sign-off on 8 cores and 202.4 CPU-minutes, over the 30-minute aim and the 180 CPU-minute limit (`ci_time` in `signoff/pending`). `harvester_core` ends SIGNOFF PASS and `boxtide` SIGNOFF OPEN. The From column says what was simulated: "extracted core" for benches that simulate the drawn harvester core as Magic extracted it (with the transformer model and the other blocks as schematic transistors), "schematic" for schematic transistors, "model" for the harvester model with tables from block runs on the extracted core, and the logic's own views. The tables were made by `doc/results.tcl` from each run's `spec/values.csv`; `doc/datasheet.md` gives them by view.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| sensitivity | >= 0 | -1.322 | -1.174 | -2.521 | - | mV/us | extracted core |
| efficiency | >= 15 | 23.25 | 24.04 | 20.07 | - | % | extracted core |
| efficiency_stretch | >= 25, (stretch) | 23.25 | - | - | - | % | extracted core |
| return_loss | >= 10 | 12.86 | - | - | - | dB | extracted core |
| coil_q | <= 12 | 9.101 | 9.99 | 7.844 | - |  | schematic |
| coil_srf | >= 1.5 | 2.139 | 2.139 | 2.138 | - |  | schematic |
| detector_threshold | >= 0.87, <= 0.93 | 0.9034 | 0.9039 | 0.9139 | - | V | schematic |
| detector_threshold_mismatch | >= 0.87, <= 0.93 | - | - | - | 0.8969 to 0.904 (5) | V | schematic |
| detector_threshold_untrimmed | (stretch) | 0.9034 | 0.9957 | 0.8282 | - | V | schematic |
| detector_hysteresis | >= 80 | 125.1 | 138.8 | 112.8 | - | mV | schematic |
| reference_startup | <= 50 | 5.772 | 17.7 | 4.116 | - | us | schematic |
| quiescent | <= 200 | 134.4 | - | - | - | nA | schematic |
| function_typical | >= 15 | 23.63 | - | - | - | % | extracted core |
| function | >= 15 | 23.63 | 24.81 | 20.1 | - | % | extracted core |
| search | <= 1 | 16 | 16 | 1 | - |  | model, tables from the extracted core |
| search_mismatch | <= 1 | - | - | - | 16 to 16 (3) |  | model, tables from the extracted core |
| model_agreement | <= 3 | 2.192 | 2.759 | 1.101 | - | points | model, tables from the extracted core |
| logic_bench | <= 0 | 0 | - | - | - |  | RTL and mapped kit cells |
| logic_reset | <= 0 | 0 | - | - | - |  | RTL and mapped kit cells |
| logic_setup_slack | >= 0 | 29.92 | - | - | - | ns | routed logic |
| logic_hold_slack | >= 0 | 0.155 | - | - | - | ns | routed logic |
| logic_route | <= 0 | 0 | - | - | - |  | routed logic |
| best_code_0dbm | >= 2, <= 13 | 7 | 4 | 9 | - |  | extracted core |
| best_code_12dbm | >= 2, <= 13 | 3 | 0 | 0 | - |  | extracted core |
| bank_monotonic | >= 0 | 3.012 | 3.447 | 2.588 | - | fF | extracted core |
| plate_high | <= 1.5 | - | 1.285 | 1.153 | - | V | extracted core |
| plate_low | >= 0.1 | - | 0.4274 | 0.4588 | - | V | extracted core |
| bank_switch_vds | <= 1.5 | - | 0.7838 | 0.6385 | - | V | extracted core |
| bank_switch_vgd | <= 1.5 | - | 1.27 | 1.147 | - | V | extracted core |
| rectifier_vds | <= 1.5 | - | 1.205 | 1.076 | - | V | extracted core |
| rectifier_vgd | <= 1.5 | - | 1.343 | 1.214 | - | V | extracted core |
| rectifier_vdb | <= 1.5 | - | 1.205 | 1.076 | - | V | extracted core |
| shunt_clamp | <= 1.45 | 1.372 | 1.354 | 1.355 | - | V | extracted core |
| shunt_draw | <= 10 | 2.317 | - | - | - | nA | extracted core |
| shunt_draw_hot | <= 50 | - | - | 28.64 | - | nA | extracted core |
| shunt_draw_top | <= 1000 | 90.03 | 20.66 | 287.9 | - | nA | extracted core |
| search_0dbm | <= 1 | 1 | 1 | 1 | - |  | model, tables from the extracted core |
| search_12dbm | <= 1 | 16 | 16 | 16 | - |  | model, tables from the extracted core |
| cold_start_bias | <= 0.9 | 1.249 | 1.296 | 0.6824 | - | V | schematic |
| cold_start_release | <= 1.3 | 1.251 | 1.298 | 1.246 | - | V | schematic |
| cold_start_release_delay | <= 1 | 2.4 | 6.968 | 2.252 | - | us | schematic |
| comparator_offset | >= -1, <= 1 | - | - | - | 0.03662 to 1.091 (3) | mV | schematic |
| comparator_offset_swapped | >= -1, <= 1 | - | - | - | -0.6079 to 1.619 (3) | mV | schematic |
| hold_droop | >= -1, <= 1 | -10620.0 | -804.6 | -306400.0 | - | mV | schematic |
| hold_leakage | >= -1.2, <= 1.2 | -12780.0 | -1064 | -331900.0 | - | fA | schematic |
| calibration_code | >= 7, <= 7 | 7 | - | - | - |  | schematic |
| calibration_tie | >= 1 | 1 | - | - | - |  | schematic |
| calibration_dwell_low | >= 63.5, <= 64.5 | 64 | - | - | - | cycles | schematic |
| calibration_dwell | >= 63.5, <= 64.5 | 64 | - | - | - | cycles | schematic |
| calibration_rose | >= 2 | 2 | - | - | - |  | schematic |
| calibration_fell | <= 0 | 0 | - | - | - |  | schematic |
| calibration_step | >= 8, <= 8 | 8 | - | - | - |  | schematic |
| logic_low_vstore | <= 0 | - | 0 | - | - |  | mapped kit cells on transistors |

`sensitivity` and `best_code_12dbm` are out of reach (the locked row records three attempts) and are printed with their best figures. The rectifier alone needs about 0.63 V to 0.66 V of swing to hold 1.0 V into 1 Mohm, and the tuned secondary gives 0.40 V to 0.46 V at -12 dBm (`make swing`). The harvester's sensitivity, the lowest power at which the node at 1.0 V still rises into 1 Mohm with the whole circuit's draw, is -9.0 dBm at tt and ss_cold and -8.0 dBm at ff_hot (`make sensitivity` on commit 533528a, whose circuit this tree keeps, `doc/sensitivity.md`). Where VMID still drifts after the `sense` bench's two passes, the figure is taken from the last pass with the bound on what VMID's drift can still move printed beside it (at most 0.297 mV/us). `hold_droop` and `hold_leakage` come from the net current into the held node, which gate tunnelling and the open swap switches set far above the 1.2 fA that the row allows. The detector's thresholds and hysteresis are read on 1 mV/us ramps. On a slower ramp the rising threshold reads lower and the falling one higher, so the static hysteresis is smaller than the figure given.

The drawn core on its own (`signoff/harvester_core.toml`, kind analog) passes the kit's DRC with no error, matches its schematic in LVS, fails LVS as it must with the planted dropped via, and delivers the efficiency below extracted.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| efficiency | >= 15 | 23.25 | 24.04 | 20.07 | - | % | extracted core |
| plate_high | <= 1.5 | - | 1.285 | 1.153 | - | V | extracted core |
| plate_low | >= 0.1 | - | 0.4274 | 0.4588 | - | V | extracted core |
| bank_switch_vds | <= 1.5 | - | 0.7838 | 0.6385 | - | V | extracted core |
| bank_switch_vgd | <= 1.5 | - | 1.27 | 1.147 | - | V | extracted core |
| rectifier_vds | <= 1.5 | - | 1.205 | 1.076 | - | V | extracted core |
| rectifier_vgd | <= 1.5 | - | 1.343 | 1.214 | - | V | extracted core |
| rectifier_vdb | <= 1.5 | - | 1.205 | 1.076 | - | V | extracted core |

The whole circuit (`top`, every analog block on transistors, the core extracted and the logic through `d_cosim`) delivers 23.6% at tt into 5 kohm behind the load switch, with READY held. The overvoltage shunt holds VSTORE at 1.35 V to 1.37 V with the whole 0 dBm output and no load, draws 2.3 nA at 1.0 V at tt and 28.6 nA at ff_hot, and keeps a cold start at 0 dBm at 1.437 V, 1.393 V and 1.422 V at its peak at tt, ss_cold and ff_hot (`make coldstart` on commit 3696a8f, `doc/coldstart.md`). The off bank plates sit at VMID, so with the node near 1.3 V they stay between 0.43 V and 1.29 V. The harvester model agrees with the front end on transistors within 2.19, 2.76 and 1.10 points at tt, ss_cold and ff_hot, always on the optimistic side. Its detector sits at the code that the 25 C trim picks at each corner. On the model the search lands within one code of the swept best at 0 dBm at every corner and shift with CLK at 10 MHz, including ff_hot with LP and LS 8% down, where the reset code cannot hold 5 kohm and a brown-out steps the bank along a coarse sequence with no CLK. The model holds the comparator's sample ideally. On the chip the sample relaxes toward the node with a time constant of about 2.5 ms at tt and 40 us at ff_hot, so at 32.768 kHz at ff_hot every firing reads rose and the search stops at its start code, which fails the row with LP and LS 8% up. At each shift's lowest power into 1 Mohm it lands within one code except with LP and LS 8% up at 32.768 kHz at tt and ss_cold, where the reset code's node falls through the falling threshold within the first dwell and the coarse step cannot bring it back. At -12 dBm no code holds the node, so no search can finish there.

Open rows stand in `signoff/pending` with their reasons: sensitivity and the -12 dBm best code, the search at the lowest powers and at -12 dBm, the comparator's offset (1.6 mV at most with mismatch against 1 mV) and the hold leakage, the cold start (BIASOK at 1.25 V to 1.30 V, release 2.3 us to 7.0 us after the threshold) and the logic's idle leakage. The mapped kit-cell logic at ss_cold with its supply at 0.765 V and CLK at 10 MHz matches the RTL in every sampled cycle (`logic_low_vstore`). The planted bank-bit fault is caught by the project row `bank_monotonic`; it also moves the model's search at 0 dBm by three codes, but a fault check on the model bench would cost more CPU than the sign-off has. `doc/calibrate.md` holds the `make calibrate` run on commit 1b16246, which differs from this tree only by the shunt (2.3 nA at 1.0 V).

![Efficiency against code](doc/efficiency_by_code.png)

![Node rise against code at -12 dBm](doc/rise_by_code.png)

![Harvester core layout](doc/layout.png)

The plots were made by `doc/plots.tcl` from the sign-off run of commit 9bcf093, on the core before stage 2 moved into its own p-well, and were not made again: the model's settled efficiency against code with the extracted core's 60 ns search points, and the extracted core's 40 ns sweep at -12 dBm. The layout picture comes from `doc/layout_png.py`. `doc/datasheet.md` has the rest of the curves.

## Use

`make harvest` runs the whole circuit at the typical corner and prints its efficiency (bench `top`). `make test` runs the tcltest suite of the measurement procedures. `make layout` draws the harvester core into `build/layout/harvester_core.gds`. `make signoff` runs the project's sign-off, which CI runs through `.ci/run` on both configurations, `signoff/boxtide.toml` (kind models, the whole IP) and `signoff/harvester_core.toml` (kind analog, the drawn core with DRC, LVS and its extracted efficiency). `make flow` runs the calibration logic through the kit's stock OpenROAD flow into `build/flow` in about 3 minutes. `make crossings`, `make coldstart`, `make calibrate`, `make sensitivity` and `make swing` run the longer records outside CI. `make calibrate` runs the whole circuit, core extracted, from release through the search's first comparison pair at 10 MHz, 2.1 to 2.9 hours on one thread, and writes `doc/calibrate.md`.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends with `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | What it does |
|---|---|---|
| transformer | `spice/transformer.spice` | Lumped 1:2 model of a stated coil: six interleaved TopMetal2 rings (four secondary, two primary turns), 5 um wide at 6 um spacing, about 245 um across. LP 1.21 nH, LS 3.81 nH and k 0.746 from coaxial-loop formulas, QP 9.5 and QS 11.8 at 0 C with 3.9e-3/K metal loss, and its substrate (118.9 fF and 41.3 fF), interwinding (67.0 fF) and self-capacitances worked out from the kit's extraction rules, with `lp_scale` and `ls_scale` |
| front_end | `spice/front_end.spice` | Cser of 220 fF (cap_cmim) in series with the primary, the transformer and the core |
| harvester_core | `spice/harvester_core.spice`, `layout/harvester_core.tcl` | tuning_bank and rectifier on the floating secondary, drawn in Magic from the kit's device generators and simulated extracted |
| tuning_bank | `spice/tuning_bank.spice` | 15 unit cells (two 2.9 um cap_cmim plates and a 7 um NMOS switch each) in binary groups, 27.8 fF to 98.0 fF differential at tt, 4.7 fF a step. Each bit's plates are biased through rhigh from its inverted code, driven from VMID, so an off bit sits at VMID, reverse-biased at the trough and under 1.6 V at the peak |
| rectifier | `spice/rectifier.spice` | Two cross-coupled differential-drive stages, stage 1 DC-coupled, stage 2 on VMID through 150 fF |
| reference | `spice/reference.spice` | Beta multiplier in weak inversion with start-up, BIASOK, VREF near 0.43 V and IBIAS near 5 nA at tt (scratch operating points, not a bench) |
| shunt | `spice/shunt.spice` | Overvoltage clamp on VSTORE, self-referenced: long PMOS diode stacks divide the node to half and four fifths, an hv and lv NMOS pair compares the taps and turns on a 10 um PMOS shunt near 1.35 V, 2.3 nA at 1.0 V at tt |
| detector | `spice/detector.spice` | rhigh divider with a 5-bit trim, hysteresis by a shorted top segment while READY is high, READY gated by BIASOK, PMOS load switch |
| comparator | `spice/comparator.spice` | T-form PMOS sampling switch onto cap_cmim, NMOS StrongARM with 400 fF on its inner nodes so the input pair keeps its gain up to the decision, swapped-input firing |
| calibration | `rtl/calibration.sv`, `spice/calibration.spice` | Hill-climbing search in SystemVerilog, run in ngspice through `d_cosim` and Icarus behind kit buffers on VSTORE |
| harvester model | `model/harvester.sv`, `model/search_tb.sv` | Real-number model: the source, Cser and transformer solved as phasors, the bank's admittance per code and the rectifier's large-signal admittance and DC current over amplitude and VSTORE from tables, the 1 nF node, the detector's thresholds, the comparator's firing thresholds and the IP's own draw. The held sample is ideal, so the model does not show the hold leakage. |
| boxtide | `spice/boxtide.spice` | Top level |

## Benches

| Bench | Runs | Figures |
|---|---|---|
| coil | AC of the transformer, each winding driven with the other open | largest Q at 5.8 GHz, lower self-resonance over 5.8 GHz |
| harvest | front end (extracted core) at 0 dBm behind 50 ohm into 1 nF and 5 kohm, a hill climb over the codes in 60 ns runs from 1.0 V (codes 3, 7 and 11, then steps of 4, 2 and 1 toward the better side, seven or eight runs), then the best code and its neighbours for 300 ns from their settled node, the best code first so that its correction sets the neighbours' first guesses; at ss_cold and ff_hot one more 150 ns run at the best code from 1.3 V into 7 kohm probes the off plates and the rectifier's devices | worst efficiency of the three, return loss at the best code, best code, the off plates' highest and lowest voltages and the devices' largest VDS and VGD |
| sense | front end at -12 dBm into 1 Mohm, node at 1.0 V, every code for 40 ns; VMID at the best code and its neighbours in up to two 300 ns passes from an operating point, a code taken once VMID moves less than 5 mV in a microsecond or the charge that its own capacitance still takes is at most 5% of the node's net current, otherwise taken from the last pass with that bound printed; the last pass stands as the front end alone; then the whole circuit at the best code, whose extra draw over the front end alone is applied to the neighbours | worst net current into the 1 nF over the last 100 cycles over 1 nF, less the logic leakage from an idle transient of the mapped kit-cell netlist at the corner, best code, largest VMID bound |
| shunt | the shunt alone at 1.0 V and 1.3 V, its static curve, and the front end (extracted core) at code 8 at 0 dBm with the shunt as its only load, from near the clamp, 300 ns | draw at 1.0 V and 1.3 V, the settled node |
| top | the harvest code search and settle at the best code, then the whole circuit released by initial conditions with the code on CODE_IN and CLK at 10 MHz | efficiency over 200 ns to 300 ns from the load behind the switch and the 1 nF's change of energy, READY, switch drop |
| detector | trim search at 25 C, slow ramps at the corner's temperature, a 0.2 V/us cold start from 0 V | rising threshold (trimmed and untrimmed), hysteresis, VSTORE at BIASOK and at release, release delay after the threshold |
| reference | a 1 us edge and a 1 ms ramp of VSTORE through 1 kohm | start-up, the worse of the edge (from its start) and the ramp (from its end, as the reference runs before the ramp ends) |
| quiescent | reference and detector idle at the corner's supply, and a second copy at 1.0 V | mean supply current over 150 us to 200 us of a transient, and the draw at 1.0 V |
| comparator | the comparator alone, bisecting VSTORE steps after a sample, with mismatch at tt | offset in each SWAP state |
| hold | operating points of the comparator with SAMPLE, SWAP and CMP_CLK low and the held node 4.5 mV below and above VSTORE, at ABSTOL 1e-15 and GMIN 1e-18 | net current into the held node, and the droop over 2 s on the hold capacitor from it |
| calibration | logic through `d_cosim` driving the comparator, CLK at 10 MHz, a tie at the 32-cycle dwell, then VSTORE rising at c+1 and falling at c-1 | first code, tie, both dwells, both pairs, step |
| model | block runs on the extracted core at the corner (the bank's admittance per code, the rectifier over amplitude and VSTORE), the transformer's values, the detector at its 25 C trim code, the comparator's firing thresholds and the IP's own draw, written to a table file; then the calibration RTL on the model in Icarus from release to DONE at 0 dBm into 5 kohm, at each shift's lowest power at which the node at 1.0 V rises into 1 Mohm, and at -12 dBm into 1 Mohm, LP and LS at 0.92, 1 and 1.08, CLK at 32.768 kHz and 10 MHz; then the model against the front end on transistors at 0 dBm at the best code and two either side, nominal and with LP and LS 8% up | codes from the swept best, lowest node against the falling threshold, step table, the model's sensitivity, efficiency against source power, model against transistors in points |
| logic | reset test on the RTL and on the mapped kit cells; the search on the harvester model (plant tables `tests/cases/plant_tt.txt` and `plant_ff_hot.txt`) from release at 32.768 kHz and 10 MHz with LP and LS at 0.92, 1 and 1.08, a brown-out that stops CLK, a stored code with BIASOK low, a long dwell at -12 dBm into 1 Mohm, and a reset code that browns out at ff_hot with LP and LS 8% down | unknown outputs, failed checks |
| logic_low | the mapped kit-cell netlist at ss_cold with its supply at 0.765 V (the falling threshold there) and CLK at 10 MHz, 21 cycles from two counts before the end of the 65536-cycle dwell through the second pair, DONE, a stored code, a READY fall and a BIASOK fall, its flops started from a gate-level Icarus run of the same netlist; the RTL in Icarus gives the stimulus and the expected outputs (`benches/calibration_low.sv`) | outputs that differ from the RTL's 1 ns before each CLK edge, latest output after a CLK edge |
| flow | the calibration logic through the kit's stock OpenROAD flow at the slow (1.08 V) and fast Liberty corners, CLK at 10 MHz, 5% derate | worst setup and hold slack, router violations |

The benches are in `benches/`, the measurement procedures in `measure/` and their tests in `tests/`. The long records that run outside CI (crossings, cold start, calibrate, sensitivity and swing), with the scripts that write their pages in `doc/`, are in `records/`. Design failures met while building are kept in `doc/design_notes.md`, and the review of the plan and of the first circuit in `doc/design_review.rst`. `doc/tank_budget.md` sets the secondary's capacitances against what the network needs at each corner and at LP and LS +-8% (made by `doc/tank_budget.tcl`), `doc/crossings.md` records the blocks' shortest benches at the crossings of process, supply, temperature and passives (`make crossings`), and `doc/coldstart.md` records a cold start from 0 V at 0 dBm (`make coldstart`).
