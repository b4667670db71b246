Quiescent current of the reference and the detector
* VSTORE through 100 ohm, VLOAD open (1 Tohm), TRIM at the mid code 16, at the corner's supply and at 1.0 V
VS src 0 {vdd}
RS src vstore 100
VREFPIN vstore vref_supply 0
VDETPIN vstore det_supply 0
XREF vref_supply 0 ibias vref biasok reference
XDET det_supply 0 ibias vref biasok trim0 trim1 trim2 trim3 trim4 vload ready detector
RLOAD vload 0 1T
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 vstore 0

* second copy held at 1.0 V, the node voltage of the sensitivity bench
VS1 src1 0 1.0
RS1 src1 vstore1 100
XREF1 vstore1 0 ibias1 vref1 biasok1 reference
XDET1 vstore1 0 ibias1 vref1 biasok1 0 0 0 0 vstore1 vload1 ready1 detector
RLOAD1 vload1 0 1T

.control
save v(vstore) v(ready) v(biasok) i(VS) i(VS1) v(ready1) v(biasok1) i(VREFPIN) i(VDETPIN) @n.xdet.xrl.nr1[ibody]
tran 0.1u 200u 0 1u

* idle window after settling
meas tran itotal avg i(VS) from=150u to=200u
meas tran iref avg i(VREFPIN) from=150u to=200u
meas tran idet avg i(VDETPIN) from=150u to=200u
meas tran idiv avg @n.xdet.xrl.nr1[ibody] from=150u to=200u
meas tran itotal_1v0 avg i(VS1) from=150u to=200u
meas tran ready_level find v(ready) at=200u
meas tran biasok_level find v(biasok) at=200u
let iq = -1e9 * itotal
let iq_1v0 = -1e9 * itotal_1v0
let iqref = 1e9 * iref
let iqdiv = 1e9 * abs(idiv)
let iqcomp = 1e9 * idet - iqdiv
echo "iq_na = $&iq"
echo "iq_1v0_na = $&iq_1v0"
echo "iq_reference_na = $&iqref"
echo "iq_divider_na = $&iqdiv"
echo "iq_comparator_na = $&iqcomp"
echo "ready_v = $&ready_level"
echo "biasok_v = $&biasok_level"
.endc
.end
