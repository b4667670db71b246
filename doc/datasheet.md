# Boxtide datasheet

Boxtide is a 5.8 GHz RF energy-harvesting front end for IHP SG13G2. It takes an antenna's single-ended signal from -20 dBm to 0 dBm, matches it with a 1:2 transformer and a 4-bit capacitor bank, rectifies it in two cross-coupled stages and charges the sensor's storage capacitor (VSTORE, 1 nF external, 0.8 V to 1.3 V). The stored node is the IP's only supply. A nanoamp reference and a supply detector release the sensor's supply (VLOAD) once VSTORE passes its rising threshold, and the calibration logic then hill-climbs the bank's code with a StrongARM comparator that watches VSTORE.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | in | Antenna, 50 ohm single-ended |
| RFGND | in | Antenna return, joined to VSS at the pad |
| VSTORE | supply | Storage capacitor node (1 nF to VSS), the IP's only supply |
| VSS | ground | Substrate and return |
| VLOAD | out | Sensor supply, switched from VSTORE while READY is high. The release is characterised with 1 pF on VLOAD. A larger decoupling capacitor on VLOAD takes its charge from VSTORE at release and can make READY fall again at once, and each such fall before the search has moved steps the coarse sequence. |
| READY | out | High while the load is released |
| TRIM[4:0] | in | Detector trim, set on each die from its own 25 C measurement (fuse, or straps set after test). One code for every die, as a metal option gives, leaves the reference's mismatch in the threshold, far outside the 0.87 V to 0.93 V window. |
| CLK | in | From the sensor once it runs, 32 kHz to 10 MHz. At 32.768 kHz the held sample droops by a few millivolts within the shortest dwell at tt and is lost at ff_hot, so the comparator then reads a fall of a few millivolts as a rise. |
| CODE_IN[3:0] | in | Stored tuning code |
| CODE_LOAD | in | High loads CODE_IN and restarts the search from it |
| CODE[3:0] | out | Tuning code on the bank |
| DONE | out | High once the search has stopped |

## Operation

From a cold start the rectifier charges the 1 nF with the load off. The reference starts as VSTORE rises, and BIASOK holds the logic in reset, with the bank at its reset code 8, until the bias is up. When VSTORE crosses the rising threshold (0.9 V after trim) the detector raises READY, closes the PMOS load switch onto VLOAD and shorts a top segment of its divider, so the falling threshold sits at about 0.89 times the rising one.

The sensor then boots on VLOAD and starts CLK. Around the present code c the search tracks VSTORE at c-1 for one dwell and holds it, sets c+1, waits a second dwell and fires the comparator twice with its inputs swapped. It then does the same with c+1 held and c-1 compared. The code steps toward the higher neighbour only when the two pairs read opposite ways. A tie, two pairs that read alike (a node still moving) or a step that would reverse the last one doubles the dwell instead, from 32 up to 65536 CLK cycles, and at the longest dwell the search stops with DONE high and the best code on CODE. At 10 MHz the longest dwell is 6.6 ms, which covers five time constants of the node at -12 dBm into 1 Mohm; at 32.768 kHz it is 2 s. A search that ends at the longest dwell takes about 525000 cycles, 52 ms at 10 MHz and 16 s at 32.768 kHz.

If VSTORE falls below the falling threshold, READY drops, the load is cut and CLK stops. Once the search has stepped since the last release, or has finished, CODE keeps its value and the next release resumes the search from it. A brown-out before the search has moved means that the code cannot hold the load, so the logic steps the bank along a coarse sequence (8, 14, 3, 11) on READY's fall, with no CLK, and the next release starts from there. At a power so low that the new code cannot bring the node back to the rising threshold with the load off, no release follows. CODE_LOAD starts the search from CODE_IN, for instance a code stored by the sensor from an earlier run.

## Characteristics

The figures come from one sign-off run of commit f51fad4 on 2026-12-23 (`.ci/run` on a fresh clone), grouped by the view that was simulated. The tables were made by `doc/results.tcl boxtide by_view` from the run's `spec/values.csv`. Rows that gave no value in that run are listed under "Not met".

### Sensitivity

The lowest source power at which the stored node, started at 1.0 V, still rises into 1 Mohm at the best code with every block of the IP drawing from it is -9.0 dBm at tt (code 7), -9.0 dBm at ss_cold (code 5) and -8.0 dBm at ff_hot (code 10), on transistors with the core extracted (`make sensitivity`, `doc/sensitivity.md`, commit 533528a). The model puts it at -10.0 dBm (tt) and -9.5 dBm (ss_cold and ff_hot).

### Overvoltage shunt

The shunt holds VSTORE at 1.37 V (tt), 1.35 V (ss_cold) and 1.35 V (ff_hot) with the whole 0 dBm output and no load, and draws 2.3 nA at 1.0 V at tt and 28.6 nA at ff_hot. On a cold start at 0 dBm VSTORE peaks at 1.437 V at tt, 1.393 V at ss_cold and 1.422 V at ff_hot (`make coldstart` on commit 3696a8f, `doc/coldstart.md`).

### Supply detector

The detector's thresholds and hysteresis are read on 1 mV/us ramps. On a slower ramp the rising threshold reads lower and the falling one higher, so the static hysteresis is smaller than the figure given (rows `detector_threshold` and `detector_hysteresis` below).

### Extracted core

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| sensitivity | >= 0 | -1.322 | -1.174 | -2.521 | - | mV/us | extracted core |
| efficiency | >= 15 | 23.25 | 24.04 | 20.07 | - | % | extracted core |
| efficiency_stretch | >= 25, (stretch) | 23.25 | - | - | - | % | extracted core |
| return_loss | >= 10 | 12.86 | - | - | - | dB | extracted core |
| function_typical | >= 15 | 23.63 | - | - | - | % | extracted core |
| function | >= 15 | 23.63 | 24.81 | 20.1 | - | % | extracted core |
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

### Schematic transistors

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| coil_q | <= 12 | 9.101 | 9.99 | 7.844 | - |  | schematic |
| coil_srf | >= 1.5 | 2.139 | 2.139 | 2.138 | - |  | schematic |
| detector_threshold | >= 0.87, <= 0.93 | 0.9034 | 0.9039 | 0.9139 | - | V | schematic |
| detector_threshold_mismatch | >= 0.87, <= 0.93 | - | - | - | 0.8969 to 0.904 (5) | V | schematic |
| detector_threshold_untrimmed | (stretch) | 0.9034 | 0.9957 | 0.8282 | - | V | schematic |
| detector_hysteresis | >= 80 | 125.1 | 138.8 | 112.8 | - | mV | schematic |
| reference_startup | <= 50 | 5.772 | 17.7 | 4.116 | - | us | schematic |
| quiescent | <= 200 | 134.4 | - | - | - | nA | schematic |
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

### Harvester model

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| search | <= 1 | 16 | 16 | 1 | - |  | model, tables from the extracted core |
| search_mismatch | <= 1 | - | - | - | 16 to 16 (3) |  | model, tables from the extracted core |
| model_agreement | <= 3 | 2.192 | 2.759 | 1.101 | - | points | model, tables from the extracted core |
| search_0dbm | <= 1 | 1 | 1 | 1 | - |  | model, tables from the extracted core |
| search_12dbm | <= 1 | 16 | 16 | 16 | - |  | model, tables from the extracted core |

### Calibration logic

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| logic_bench | <= 0 | 0 | - | - | - |  | RTL and mapped kit cells |
| logic_reset | <= 0 | 0 | - | - | - |  | RTL and mapped kit cells |

### Calibration logic on transistors

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| logic_low_vstore | <= 0 | - | 0 | - | - |  | mapped kit cells on transistors |

### Calibration logic, routed

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | Unit | From |
|---|---|---|---|---|---|---|---|
| logic_setup_slack | >= 0 | 29.92 | - | - | - | ns | routed logic |
| logic_hold_slack | >= 0 | 0.155 | - | - | - | ns | routed logic |
| logic_route | <= 0 | 0 | - | - | - |  | routed logic |

## Curves

Made by `doc/plots.tcl` from the bench logs and values of the sign-off run of commit 9bcf093, on the core before stage 2 moved into its own p-well; they were not made again.

![Efficiency against source power](efficiency_by_power.png)

The model's efficiency into 5 kohm at the best code of each power, with the extracted core's settled efficiency at 0 dBm beside it. Below about 0.3 V of secondary swing the rectifier hardly conducts, so little reaches a 5 kohm load under -8 dBm.

![Efficiency against code](efficiency_by_code.png)

![Return loss against code](return_loss_by_code.png)

![Node rise at -12 dBm against code](rise_by_code.png)

![Detector thresholds](detector_thresholds.png)

## Layout

The harvester core (tuning bank and rectifier) is drawn by `layout/harvester_core.tcl` from the kit's Magic device generators. The two halves of each rectifier stage and of the bank mirror about the axis between SECP and SECN.

![Harvester core layout](layout.png)

## Not met

- Sensitivity (rise at -12 dBm into 1 Mohm from 1.0 V, at least 0), out of reach: -1.322 mV/us at tt, -1.174 mV/us at ss_cold and -2.521 mV/us at ff_hot. The rectifier needs about 0.63 V to 0.66 V of swing to hold 1.0 V into 1 Mohm, and the coil's loss limits the secondary to 0.40 V to 0.46 V at -12 dBm.
- Best code at -12 dBm (2 to 13): 3 at tt and 0 at ss_cold and ff_hot, since the node falls at every code.
- Search on the model (within one code): met at 0 dBm at every corner and shift with CLK at 10 MHz. The model holds the comparator's sample ideally. On the chip the sample relaxes toward the node with a time constant of about 2.5 ms at tt and 40 us at ff_hot, so at 32.768 kHz at ff_hot every firing reads rose and the search stops at its start code, which fails the row with LP and LS 8% up. At each shift's lowest power into 1 Mohm, with LP and LS 8% up and CLK at 32.768 kHz, the search does not finish at tt and ss_cold, because the reset code's node falls through the falling threshold within the first dwell and the coarse step cannot bring it back without a clock. At -12 dBm every search ends in a brown-out.
- Comparator offset (+-1 mV): up to 1.09 mV (SWAP low) and 1.62 mV (SWAP high) over three samples. Hold leakage: -12.8 pA at tt, -1.06 pA at ss_cold and -332 pA at ff_hot into the held node, against 1.2 fA, so the held sample relaxes toward the node within milliseconds at tt and within a 32.768 kHz dwell at ff_hot.
- Cold start on a 0.2 V/us ramp: BIASOK at 1.25 V (tt) and 1.30 V (ss_cold) against 0.9 V, and READY 2.4 us to 7.0 us after the threshold against 1 us.
- Stretch efficiency at tt (25%): 23.3%.

Each open row has its reason in `signoff/pending`. Only a run that ends with SIGNOFF PASS is signed off.
