* Sample-and-compare on VSTORE: T-switch sample, swapped StrongARM, SR latch

* SAMPLE high tracks VSTORE onto the hold capacitor, SAMPLE low holds it.
* ROSE high means VSTORE is above the held sample, in both SWAP states.
.subckt comparator VSTORE VSS SAMPLE SWAP CMP_CLK ROSE

* Control buffers
XIS1 SAMPLEB SAMPLE VSTORE VSS comparator_inv
XIS2 SAMPLEI SAMPLEB VSTORE VSS comparator_inv
XIW1 SWAPB SWAP VSTORE VSS comparator_inv
XIW2 SWAPI SWAPB VSTORE VSS comparator_inv
XIC1 CLKB CMP_CLK VSTORE VSS comparator_inv
XIC2 CLKI CLKB VSTORE VSS comparator_inv

* Held sample, T-switch
* The hold-side device is long and narrow. Off, it sits at VGS = 0 with
* VSTORE - HOLD across it, so its subthreshold conductance pulls HOLD toward
* VSTORE, and its W/L sets that part of the droop.
XMS1 MID SAMPLEB VSTORE VSTORE sg13_lv_pmos w=1u l=0.13u ng=1
* (XMS1: wide and short for tracking, it never sees the held sample)
XMS2 HOLD SAMPLEB MID VSTORE sg13_lv_pmos w=0.3u l=1u ng=1
* (XMS2: estimated 2 us tracking time constant at ss_cold, leaks 3x less than minimum length)
XMS3 MID SAMPLEI VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1
* (XMS3: ties MID to VSTORE in hold, so XMS2 sees only VSTORE - HOLD)
XCH HOLD VSS cap_cmim w=40u l=40u
* (XCH: 2.4 pF, kT/C noise 41 uV)

* Present sample, the same T-switch opened by CMP_CLK
* A copy of the held side makes the StrongARM's kickback and the switches'
* charge injection common-mode. VSTORE itself would absorb its share of the
* kickback and leave HOLD alone to take a few tens of mV.
XMN1 MIDN CLKI VSTORE VSTORE sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 NOW CLKI MIDN VSTORE sg13_lv_pmos w=0.3u l=1u ng=1
XMN3 MIDN CLKB VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1
XCN NOW VSS cap_cmim w=40u l=40u

* Input swap
* These switches sit between each capacitor and its input gate, so they must be
* fast next to the firing. Behind a slow switch the gate follows TAIL by some
* 0.6 V, overshoots VSTORE at reset, turns on the off switch and mixes HOLD with
* NOW. Short devices cost hold time: the off switch from HOLD to the other gate
* (at NOW) is the largest leak on HOLD.
XSW1 INP SWAPI NOW VSTORE sg13_lv_pmos w=1u l=0.13u ng=1
XSW2 INN SWAPI HOLD VSTORE sg13_lv_pmos w=1u l=0.13u ng=1
XSW3 INP SWAPB HOLD VSTORE sg13_lv_pmos w=1u l=0.13u ng=1
XSW4 INN SWAPB NOW VSTORE sg13_lv_pmos w=1u l=0.13u ng=1
* (XSW1 to XSW4: estimated 5 kohm at ss_cold, 0.6 ns with one input gate)

* StrongARM latch
* The input pair alone would give about 1.1 mV sigma (3.9 mV um per device)
* with its gate near 0.25 pF. Its inputs sit at VSTORE, which gives the most
* overdrive at 0.8 V.
XMT TAIL CLKT VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* (XMT: weak on purpose, a slow TAIL edge keeps the kick at the input gates small)
XM1 P INP TAIL VSS sg13_lv_nmos w=24u l=1u ng=4
XM2 Q INN TAIL VSS sg13_lv_nmos w=24u l=1u ng=4
XCP P VSS cap_cmim w=16.3u l=16.3u
XCQ Q VSS cap_cmim w=16.3u l=16.3u
* (XCP, XCQ: 400 fF each. With VSTORE as the common mode, P and Q alone fall
* to TAIL before XM3 and XM4 conduct, and with the input pair in triode their
* mismatch reaches the input at 1.6 times its size. On the capacitors P and Q
* integrate the pair's current while it is still saturated, which brings that
* down to about 0.5, and the gates' kick has settled by the decision.)
XM3 ON OP P VSS sg13_lv_nmos w=16u l=1u ng=1
XM4 OP ON Q VSS sg13_lv_nmos w=16u l=1u ng=1
* (XM3, XM4: 16 um2 for about 0.5 mV at the input. A longer device gains
* nothing, because its lower threshold lets it conduct before P has fallen far.)
XM5 ON OP VSTORE VSTORE sg13_lv_pmos w=1u l=0.26u ng=1
XM6 OP ON VSTORE VSTORE sg13_lv_pmos w=1u l=0.26u ng=1
* (XM5, XM6: twice minimum length, their offset is divided by the gain ahead of them)
XMR1 ON CLKT VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR2 OP CLKT VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR3 P CLKT VSTORE VSTORE sg13_lv_pmos w=0.6u l=1u ng=1
XMR4 Q CLKT VSTORE VSTORE sg13_lv_pmos w=0.6u l=1u ng=1
XMR5 TAIL CLKT VSTORE VSTORE sg13_lv_pmos w=0.15u l=1u ng=1
* (XMR3 to XMR5: slow precharge, estimated 15 ns on XCP and XCQ, so the input
* pair's channel charge flows back to the capacitors without lifting the gates
* above VSTORE. XMR1 to XMR5: TAIL, P and Q at VSTORE in reset put the input
* pair at zero VGS, so every firing returns its channel charge and the gates
* draw no current from HOLD between firings)

* Decision flags, high when that side won
XID1 WONP ON VSTORE VSS comparator_inv
XID2 WONN OP VSTORE VSS comparator_inv

* Evaluation pulse
* The tail is on for a fixed time (one-shot on CMP_CLK, about 33 ns at tt,
* 23 ns at ff_hot and 71 ns at ss_cold in the firing runs) rather than for the
* whole CMP_CLK high time. With the tail on, the input gates leak about 2.8 nA
* (tt, scaled from 1.4 nA by the pair's doubled area) into the channel, which
* would cost HOLD some 18 mV over the half period of a 32 kHz CMP_CLK. The SR
* latch keeps the decision.
XDL1 CLKD1 CLKI VSTORE VSS comparator_inv_slow
XCD1 CLKD1 VSS cap_cmim w=8u l=8u
XDL2 CLKD2 CLKD1 VSTORE VSS comparator_inv_slow
XCD2 CLKD2 VSS cap_cmim w=8u l=8u
* (XCD1, XCD2: 96 fF each, estimated 10 ns a stage at tt)
XDL3 CLKD3 CLKD2 VSTORE VSS comparator_inv
XDL4 CLKDLY CLKD3 VSTORE VSS comparator_inv
XNT CLKTB0 CLKB CLKDLY VSTORE VSS comparator_nor2
XIT1 CLKTB CLKTB0 VSTORE VSS comparator_inv
XIT2 CLKT CLKTB VSTORE VSS comparator_inv

* Sense swap and SR latch
* The sense is swapped ahead of the latch, so a SWAP edge while CMP_CLK is low
* leaves ROSE alone.
XAO1 SETB WONP SWAPB WONN SWAPI VSTORE VSS comparator_aoi22
XAO2 RESETB WONN SWAPB WONP SWAPI VSTORE VSS comparator_aoi22
XNL1 LATCHP SETB LATCHN VSTORE VSS comparator_nand2
XNL2 LATCHN RESETB LATCHP VSTORE VSS comparator_nand2
XIO ROSE LATCHN VSTORE VSS comparator_inv
.ends comparator

* Logic gates, minimum length
.subckt comparator_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends comparator_inv

* Weak inverter for the delay line
.subckt comparator_inv_slow Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
.ends comparator_inv_slow

.subckt comparator_nor2 Y A B VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 PM A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP2 Y B PM VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends comparator_nor2

.subckt comparator_nand2 Y A B VDD VSS
XN1 Y A N1 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN2 N1 B VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends comparator_nand2

* Y = !(A1 & A2 | B1 & B2)
.subckt comparator_aoi22 Y A1 A2 B1 B2 VDD VSS
XN1 Y A1 NA VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN2 NA A2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN3 Y B1 NB VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XN4 NB B2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP1 PM A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP2 PM A2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP3 Y B1 PM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP4 Y B2 PM VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends comparator_aoi22
