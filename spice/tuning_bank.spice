* Boxtide 4-bit differential tuning bank
* Bit b is 2^b unit cells in parallel. A unit is a cap_cmim from each of SECP
* and SECN to its own bottom plate, with an NMOS switch between the plates.
* The plates of a bit are biased through rhigh from the bit's inverted code on
* VMID, so an off bit holds its plates at VMID. The plates swing about 0.44 V
* either way, which on VSTORE would pass the 1.6 V that sg13_lv allows. On
* VMID they run from 0.46 V to 1.34 V with the node at 1.3 V (signoff sim
* signoff/boxtide.toml harvest --corner ss_cold), so the off switch's gate sits
* below both plates and its junctions stay reverse biased over the whole swing.
.subckt tuning_bank SECP SECN CODE0 CODE1 CODE2 CODE3 VMID VSS

* Plate bias, inverted code on VMID
XIN0 BIAS0 CODE0 VMID VSS tuning_inv
XIN1 BIAS1 CODE1 VMID VSS tuning_inv
XIN2 BIAS2 CODE2 VMID VSS tuning_inv
XIN3 BIAS3 CODE3 VMID VSS tuning_inv

* 109 kohm against 260 ohm of bit 3's plate capacitance at 5.8 GHz, and an
* 11 ns time constant for a code change
XRB0P b0p BIAS0 VSS rhigh w=0.5u l=40u
XRB0N b0n BIAS0 VSS rhigh w=0.5u l=40u
XRB1P b1p BIAS1 VSS rhigh w=0.5u l=40u
XRB1N b1n BIAS1 VSS rhigh w=0.5u l=40u
XRB2P b2p BIAS2 VSS rhigh w=0.5u l=40u
XRB2N b2n BIAS2 VSS rhigh w=0.5u l=40u
XRB3P b3p BIAS3 VSS rhigh w=0.5u l=40u
XRB3N b3n BIAS3 VSS rhigh w=0.5u l=40u

* Bit 0
XU0 SECP SECN b0p b0n CODE0 VSS tuning_unit

* Bit 1
XU1A SECP SECN b1p b1n CODE1 VSS tuning_unit
XU1B SECP SECN b1p b1n CODE1 VSS tuning_unit

* Bit 2
XU2A SECP SECN b2p b2n CODE2 VSS tuning_unit
XU2B SECP SECN b2p b2n CODE2 VSS tuning_unit
XU2C SECP SECN b2p b2n CODE2 VSS tuning_unit
XU2D SECP SECN b2p b2n CODE2 VSS tuning_unit

* Bit 3
XU3A SECP SECN b3p b3n CODE3 VSS tuning_unit
XU3B SECP SECN b3p b3n CODE3 VSS tuning_unit
XU3C SECP SECN b3p b3n CODE3 VSS tuning_unit
XU3D SECP SECN b3p b3n CODE3 VSS tuning_unit
XU3E SECP SECN b3p b3n CODE3 VSS tuning_unit
XU3F SECP SECN b3p b3n CODE3 VSS tuning_unit
XU3G SECP SECN b3p b3n CODE3 VSS tuning_unit
XU3H SECP SECN b3p b3n CODE3 VSS tuning_unit
.ends tuning_bank

* One LSB: 4.6 fF differential between on and off
.subckt tuning_unit SECP SECN BP BN GATE VSS
XCP SECP BP cap_cmim w=2.9u l=2.9u
XCN SECN BN cap_cmim w=2.9u l=2.9u
XM BP GATE BN VSS sg13_lv_nmos w=7u l=0.13u ng=2    ; bank Q 34 all on at tt (doc/tank_budget.md), 43 at code 7
.ends tuning_unit

* Plate bias driver, minimum size. At -12 dBm VMID can sit near the PMOS
* threshold, but the plates draw no DC current.
.subckt tuning_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends tuning_inv
