Design review
=============

The plan was reviewed twice before and during the first build, by reading and hand calculation, and each finding was checked against the circuit. The table keeps the failing case, how serious it is, what was changed, and the run or test that covers it. Runs name the bench in ``signoff/boxtide.toml``; tests name the tcltest case in ``tests/measure.test``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A centre tap on VSS with a DC-coupled stage 1 clamps one half winding, so VMID follows one side and 0 dBm efficiency falls near 9%.
     - serious
     - The secondary floats and stage 1 sets its common mode.
     - ``harvest`` and ``top`` at every corner
   * - DR2
     - A 1:2 transformer tuned on the secondary alone gives 0.33 V to 0.40 V at -12 dBm, too little for two stages to hold 1.0 V.
     - serious
     - Cser on the primary makes the network double-tuned, LS is 7.2 nH with k of 0.8. The node still falls at ss_cold and ff_hot, so ``sensitivity`` stays listed.
     - ``sense`` at every corner, ``coil``
   * - DR3
     - One code near the best moves VSTORE by 0.3 mV to 2.7 mV, so an adjacent-code search with 1.5 mV of offset stops two codes short.
     - serious
     - The search compares c-1 with c+1 and fires twice with swapped inputs.
     - ``comparator`` prints both offsets; ``search``, ``search_mismatch`` and ``logic_bench`` are not built yet and are listed in ``signoff/pending``
   * - DR4
     - A fixed hysteresis tap leaves 60 mV of hysteresis once the trim moves the rising threshold.
     - serious
     - A switch shorts a top segment of the divider while READY is high, so the falling threshold follows the trim.
     - ``detector_hysteresis`` at every corner, ``detector_threshold_mismatch``, fault ``detector_wrong_segment``
   * - DR5
     - At -12 dBm the node moves 0.15 uV in 300 ns, below the simulator's tolerance.
     - serious
     - The rise is the mean net current into the 1 nF over the last 100 cycles, over 1 nF, with VMID settled first.
     - ``sense``; tests ``rise_mv_per_us-1.1`` to ``rise_mv_per_us-1.3``
   * - DR6
     - A poor reset code lets the node fall below the falling threshold before the sensor can clock, and release repeats.
     - serious
     - CODE keeps its value through a brown-out and the search resumes from it.
     - the RTL clears all but the base code on READY low; ``logic_bench`` brown-out case on the harvester model; the model bench prints the lowest node during each search against the falling threshold (``lowest_margin_mv``)
   * - DR7
     - A cold start at 0 dBm drives VSTORE past 1.3 V about 2 us after 0.9 V, while READY is undefined before the reference is up.
     - serious
     - READY is gated by BIASOK. The overvoltage shunt comes later, and the overshoot stays listed until it exists.
     - ``detector`` prints ``release_v`` and ``biasok_v`` on a 0.2 V/us ramp; listed in ``signoff/pending``
   * - DR8
     - A fixed dwell cannot settle a 1 Mohm node (150 us), so every comparison reads "rose".
     - serious
     - The dwell doubles from 32 to 65536 cycles while the pairs tie, read alike or would reverse the last step, and the search stops only at the longest dwell.
     - ``search`` on the harvester model at -12 dBm with CLK at 32 kHz and 10 MHz, where the node falls at every code and the runs end in a brown-out (listed); ``logic_bench`` long-dwell case
   * - DR9
     - The -12 dBm row loaded the node with 1 Mohm alone and left out the IP's own draw.
     - serious
     - ``sense`` runs the whole circuit and subtracts an estimate of the logic's leakage.
     - ``sense`` at every corner
   * - DR10
     - The whole-circuit bench started inside the hysteresis band, so READY could be low while the efficiency counted the 1 nF charging.
     - serious
     - ``top`` starts released by initial conditions, counts only the load behind the switch and prints READY and the switch drop.
     - ``top`` (function_typical, function)
   * - DR11
     - The CPU budget left out the whole-circuit runs.
     - serious
     - ``top`` runs CLK at 10 MHz with the blocks initialised, and CI prints the sign-off wall time.
     - ``.ci/run``
   * - DR12
     - At ff_hot with LS at -8% the best code reaches 14 or 15.
     - moderate
     - The bank spans about +-25% of the tank. The sign-off run put the best code at 0 dBm at 4 (tt), 1 (ss_cold) and 8 (ff_hot), so ss_cold already falls below code 2 at nominal LP and LS, and the centre must move up.
     - ``harvest`` and ``sense`` print the best code; the model's table of swept best codes is not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Swapped firings turn an offset into a dead zone of +-Vos where the pair disagrees, so a 10 mV offset ties two codes from the best.
     - serious
     - Open: the comparator's offset is measured but not yet nulled.
     - ``comparator`` (``offset_mv``, ``offset_swapped_mv``); listed in ``signoff/pending``
   * - SR2
     - Counting only the load's power over 200 ns to 300 ns reads 18% for a harvester that delivers nothing, because the 1 nF feeds the load.
     - serious
     - ``top`` adds the signed change of the storage capacitor's energy over the window.
     - ``top``; tests ``efficiency_pct-1.3`` and ``efficiency_pct-1.4``
   * - SR3
     - The sensitivity figure leaves out the logic's leakage and clocked current, and nothing stops the clock after DONE.
     - serious
     - ``sense`` subtracts the logic's leakage, now from an idle transient of its mapped kit-cell netlist at the corner, and the RTL gates CLK after DONE.
     - ``sense``; the model's clocked load is not built yet and is listed
   * - SR4
     - A reference that starts in 20 us passes its row but holds the load off while the node climbs past 1.3 V.
     - serious
     - Open: BIASOK comes too late on a 0.2 V/us ramp.
     - rows ``cold_start_bias`` and ``cold_start_release`` in ``signoff/boxtide.toml``; listed while unmet
   * - SR5
     - A brown-out stops CLK, so logic that checks READY on CLK resumes the old dwell and compares against a stale sample.
     - serious
     - READY low clears the search state, the dwell and the last direction asynchronously, but not the base code.
     - the RTL; ``logic_bench`` brown-out case, which stops CLK while READY is low

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and benches and probed with a few extra runs. Rows R6 to R8 were built with the harvester model and the search.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The coil's capacitances belonged to no coil. The secondary's self-capacitance had been lowered to 8 fF for bank range, and there was no capacitance to substrate or between the windings, so the front end looked better than any drawn coil allows.
     - serious
     - ``spice/transformer.spice`` states one coil (six interleaved TopMetal2 rings, 5 um wide at 6 um spacing, 120 um outer ring radius) and works out its substrate, interwinding and self-capacitance from the kit's extraction rules and layer table, with the arithmetic beside each element. LS, LP and k come from coaxial-loop formulas of the same rings. The front end was re-centred on it.
     - ``coil``, ``harvest`` and ``sense`` at every corner, extracted core
   * - R2
     - Off bank bits conducted at the negative peaks. The bottom plates of an off bit swung to -0.44 V at 0 dBm while the switch's gate and body sat at VSS.
     - serious
     - Each bit's plates are biased through rhigh from its inverted code, so an off bit sits at VSTORE, its switch sees a gate at least VSTORE below and its junctions stay reverse-biased. The lowest off-plate voltages at ss_cold and ff_hot are in ``doc/design_notes.md``.
     - ``harvest`` at every corner; the plate probe in the design notes
   * - R3
     - Sensitivity failed at ss_cold and ff_hot, and every earlier attempt was at tt.
     - serious
     - Attempts at each corner are recorded in ``doc/design_notes.md``, with the analysis of what bounds the row. It stays unmet: an honest coil of Q 11.8 and LS 3.81 nH gives about 0.45 V of differential swing at -12 dBm, from which two stages cannot hold 1.0 V, and the logic's simulated leakage at ff_hot is about 1 uA.
     - ``sense`` at every corner, extracted core; listed in ``signoff/pending``
   * - R4
     - The bank was off centre. The best code at 0 dBm was 4, 1 and 8 over the corners, so LP and LS at +8% at ss_cold put it below code 0.
     - serious
     - The bank, Cser and the coil were sized from the tank budget so that the swept best code sits in the middle of the bank on the extracted core.
     - rows ``best_code_0dbm`` and ``best_code_12dbm`` at every corner; the LP and LS sweeps in ``doc/tank_budget.md``
   * - R5
     - On a 0.2 V/us cold start BIASOK rose at 1.25 V (tt) and 1.30 V (ss_cold), and release took 1.7 us to 2 us after the threshold.
     - serious
     - Three attempts at the reference are recorded in ``doc/design_notes.md``. The rows stay unmet, and the release delay now has a row of its own.
     - ``cold_start_bias``, ``cold_start_release``, ``cold_start_release_delay``; listed in ``signoff/pending``
   * - R6
     - The comparator's offset with mismatch is about 11 mV in either SWAP state, five times its input pair's own.
     - moderate
     - The latch pair XM3 and XM4 set it, because P and Q fell to TAIL before the latch conducted and left the input pair in triode. 400 fF on P and on Q and a 16 um by 1 um latch pair brought it to 1.6 mV at most over the tt samples, below half the smallest code step but above the 1 mV row. The model takes both firing thresholds at the corner.
     - ``comparator_offset``, ``comparator_offset_swapped`` (listed in ``signoff/pending``); the model's ``fire_low_mv`` and ``fire_high_mv`` in ``search_mismatch``
   * - R7
     - ``top`` holds CODE_LOAD high through its 300 ns, so the loop of comparator, logic and bank never closes on transistors.
     - moderate
     - ``make calibrate`` runs the whole circuit with the core extracted from release at the reset code, CLK at 10 MHz, through the first comparison pair (7.9 us, about 2.1 CPU hours). At tt both firings read c-1 better, as the swept best code says. The run was made on commit 1b16246, after the comparator change of R6; the tree since adds only the shunt, which draws 2.3 nA at 1.0 V.
     - ``doc/calibrate.md`` (``make calibrate``)
   * - R8
     - The search stops at the reset code, because settling ends on the first tie of a 4-cycle dwell and a short dwell always ties.
     - serious
     - The dwell doubles from 32 to 65536 cycles while the pairs tie, and a tie stops the search only at the longest. A step also needs a second pair, with c+1 held and c-1 compared, to read the opposite of the first, so a node still moving the same way at both codes grows the dwell instead of steering the search. A step that would reverse the last one grows the dwell too, until the longest.
     - ``calibration`` at tt (a tie, the doubled dwell, both pairs and the step); ``search`` and ``search_mismatch`` on the harvester model (met at 0 dBm as the project row ``search_0dbm``, missed at -12 dBm where the node falls at every code, listed); ``logic_bench``
   * - R9
     - An honest coil leaves no room in the tank. A 7.2 nH secondary with its real substrate and interwinding capacitance leaves less room than the rectifier and wiring take.
     - serious
     - ``doc/tank_budget.md`` sets the coil's shares, the extracted wiring, the rectifier and the bank against the capacitance the network needs at each corner and at LP and LS +-8%. LS came down to 3.81 nH.
     - ``doc/tank_budget.md``; ``coil``, ``harvest``
   * - R10
     - The bank's span was too small for LP and LS +-8% and the corners.
     - serious
     - 15 unit cells of 4.7 fF a step, 70 fF of span (27.8 fF to 98.0 fF at tt).
     - ``harvest`` and ``sense`` best codes; ``doc/tank_budget.md``
   * - R11
     - ``sense`` would break the 30 minute CI once the core is extracted.
     - serious
     - ``sense`` runs the whole circuit once, at the best code, and applies its extra draw over the front end alone to the neighbours. Its VMID passes start from an operating point, two at most, and the last pass of each code is its front-end run alone. The other long benches were cut too (``doc/design_notes.md``, "Sign-off over its CPU budget").
     - the sign-off wall time and CPU time that ``.ci/run`` prints

Review of the drawn core and the model
--------------------------------------

The landed tree with the drawn core was read again as netlists, benches and records, its sign-off was repeated on a fresh clone, and the rectifier alone and a sweep of coil geometries were run beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Sensitivity is bounded by the tank, not by the rectifier. The rectifier alone needs more swing to hold 1.0 V against 1 Mohm and the IP's own draw than the tuned secondary gives at -12 dBm, whatever coil leaves room for the rectifier and the bank.
     - serious
     - The locked row is out of reach and stays printed with its best figure at every corner; ``sense`` now gives a figure at tt too. ``make swing`` measures the bound on the extracted core: 0.627 V, 0.662 V and 0.648 V of swing needed at tt, ss_cold and ff_hot against 0.434 V, 0.455 V and 0.403 V that the tank gives (``doc/design_notes.md``). ``make sensitivity`` records the lowest power at which the node at 1.0 V still rises (``doc/sensitivity.md``), which the datasheet gives as the harvester's sensitivity.
     - ``sense`` at every corner (listed); ``make swing``; ``make sensitivity``
   * - R13
     - The coil's pi form counts a quarter of each winding's substrate capacitance in differential drive, where the winding's stored energy gives about a twelfth, so the model is pessimistic.
     - moderate
     - Not changed: left for the coil's next revision, with a centre node per winding. The error is on the safe side.
     - ``coil``, ``doc/tank_budget.md``
   * - R14
     - The model's detector sat at the middle trim code at every corner, so its falling threshold was 0.725 V at ff_hot against the trimmed 0.798 V. At ff_hot with LP and LS at 0.92 the reset code settles below the real falling threshold and release repeats at the reset code.
     - serious
     - The model bench runs the detector's 25 C trim search and builds the model's detector at that code. A READY fall before the search has moved its base steps the base along a coarse sequence (8, 14, 3, 11) with no CLK. At 0 dBm the search lands within one code at every corner and shift. At the lowest powers two cases at 32.768 kHz stay missed, because no clock runs while READY is low (``doc/design_notes.md``).
     - ``search_0dbm`` (met), ``search`` and ``search_mismatch`` (listed) on the model; the ``logic_bench`` case on ``tests/cases/plant_ff_hot.txt``
   * - R15
     - Off bank bits held their plates at VSTORE, so with the node at 1.3 V at 0 dBm the off switch's gate-to-drain and the plate junction reached 1.73 V at ss_cold and 1.65 V at ff_hot, over the 1.6 V of the kit's model card.
     - serious
     - The plate bias inverters run from VMID, the rectifier's intermediate node, on a rail of their own in the redrawn core. With the node near 1.3 V the off plates stay between 0.46 V and 1.34 V at ss_cold and ff_hot, so they stay above VSS and under 1.6 V. DRC is clean, LVS matches, and the dropped via still fails LVS. The probe also showed stage 2's NMOS at 1.72 V drain-to-body at ss_cold, with their bodies on the substrate. They now sit in an isolated p-well on VMID inside a deep n-well on VSTORE, and no rectifier device sees more than 1.21 V from any terminal to its body (1.08 V at ff_hot).
     - ``harvest`` probe at ss_cold and ff_hot, rows ``plate_high``, ``plate_low``, ``bank_switch_vds``, ``bank_switch_vgd``, ``rectifier_vds``, ``rectifier_vgd`` and ``rectifier_vdb``; ``signoff/harvester_core.toml``
   * - R16
     - A cold start at 0 dBm drove VSTORE to 2.02 V at tt and past 1.6 V at ff_hot, since nothing bounded the node before the reference and detector were up.
     - serious
     - ``spice/shunt.spice``: self-referenced diode-stack taps, an hv against lv threshold pair and a PMOS shunt. It holds the node at 1.35 V to 1.37 V with the whole 0 dBm output and no load, draws 2.3 nA at 1.0 V at tt and 28.6 nA at ff_hot, and keeps a cold start at 0 dBm under 1.44 V at every corner (1.437 V, 1.393 V and 1.422 V at tt, ss_cold and ff_hot).
     - ``shunt`` at every corner (rows ``shunt_clamp``, ``shunt_draw``, ``shunt_draw_hot``, ``shunt_draw_top``); ``make coldstart`` (``doc/coldstart.md``)
   * - R17
     - ``hold_droop`` read a 2 s transient at the default ABSTOL of 1 pA, against the 1.2 fA that 1 mV over 2 s on 2.4 pF allows.
     - moderate
     - The ``hold`` bench now reads the net current into the held node from operating points 4.5 mV either side of VSTORE, and prints the droop from it. It reads -12.8 pA, -1.06 pA and -332 pA at tt, ss_cold and ff_hot: the closed swap switch's gate tunnelling and, at ff_hot, the open swap switches' subthreshold current. Thick-oxide switches cut it but raised the offset with mismatch to 4.8 mV, so the rows stay listed.
     - ``hold_droop`` and ``hold_leakage`` at every corner (listed)
   * - R18
     - The logic is timed only on the 1.08 V Liberty, while READY stays high down to 0.765 V at ss_cold, where the kit's cells are several times slower.
     - moderate
     - The ``logic_low`` bench runs the mapped kit-cell netlist at ss_cold with its supply at 0.765 V and CLK at 10 MHz against the RTL, over the end of the longest dwell, the second pair, DONE, a stored code and a reset, with its flops started from a gate-level Icarus run. Every sampled output matched, and the latest settled 7.1 ns after its CLK edge (``doc/design_notes.md``).
     - ``logic_low_vstore`` (met)
   * - R19
     - The calibration logic leaks about 1 uA idle at ff_hot, as much as the 1 Mohm load.
     - moderate
     - Belongs to the calibration work that follows: CODE and DONE held in a few always-on flops and the rest of the logic switched off after DONE. Not built yet.
     - listed in ``signoff/pending``
   * - R20
     - CI took 2201 s on 8 cores and 260 CPU-minutes, with ``sense`` the long pole and no value at tt.
     - moderate
     - Each bench runs its decks one after another, and the comparator, ``sense``, ``harvest``, the model and the idle logic run were cut without weakening what they measure (``doc/design_notes.md``, "Sign-off time").
     - the sign-off wall time and CPU time that ``.ci/run`` prints
   * - R21
     - Documents claimed the search at 32.768 kHz, quasi-static detector ramps and a metal-option trim, and left out VLOAD's capacitance.
     - moderate
     - Datasheet, README and open items now state each limit.
     - documents only (``doc/design_notes.md``)
