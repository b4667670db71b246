* Overvoltage shunt: clamps VSTORE near 1.38 V, self-referenced, a few nA at 1.0 V
.subckt shunt VSTORE VSS

* Taps at half and four fifths of the node
* Each diode has its own well and carries the same current, so the taps divide the node exactly
* at DC. The MIM caps set the division on a cold start, when the diodes carry picoamps.
XDH2 VSTORE half half VSTORE sg13_hv_pmos w=0.7u l=23u    ; 0.5 V apiece at 1.0 V, about 1 nA at ff_hot
XDH1 half VSS VSS half sg13_hv_pmos w=0.7u l=23u
XCH2 VSTORE half cap_cmim w=17.3u l=17.3u                 ; 450 fF, ten times the gates on half
XCH1 half VSS cap_cmim w=17.3u l=17.3u
XDF5 VSTORE top top VSTORE sg13_lv_pmos w=0.8u l=21u      ; 17 um2 each for matching
XDF4 top f3 f3 top sg13_lv_pmos w=0.8u l=21u
XDF3 f3 f2 f2 f3 sg13_lv_pmos w=0.8u l=21u
XDF2 f2 f1 f1 f2 sg13_lv_pmos w=0.8u l=21u
XDF1 f1 VSS VSS f1 sg13_lv_pmos w=0.8u l=21u
* XCF2 is a little over four times XCF1 to carry the pair's gate on top along with the node.
XCF2 VSTORE top cap_cmim w=28u l=28u                      ; 1.18 pF
XCF1 top VSS cap_cmim w=13.7u l=13.7u                     ; 282 fF

* Threshold pair
* The pair balances where top - half = 0.3 VSTORE equals the hv device's extra threshold over
* the lv one, near 0.41 V. Process and temperature move both thresholds alike, so the clamp
* moves by 20 mV over the corners where a diode stack would move by 0.3 V.
XMLV p half tail VSS sg13_lv_nmos w=5u l=1.3u ng=5         ; 1.3 um channel keeps the clamp flat over the corners
XMHV out top tail VSS sg13_hv_nmos w=28u l=1u ng=7         ; 5.6 times the lv pair's W/L sets the clamp
XP1 p p VSTORE VSTORE sg13_lv_pmos w=3u l=4u               ; mirror, 12 um2 for matching
XP2 out p VSTORE VSTORE sg13_lv_pmos w=3u l=4u

* Tail from half the node
* The tail's gate rises by 0.19 V between 1.0 V and the clamp, so it passes about 2 nA at 1.0 V
* and 25 nA at the clamp at tt, and about 30 nA at 1.0 V at ff_hot.
XMT1 tail half t1 VSS sg13_hv_nmos w=1u l=1u
XMT2 t1 half t2 VSS sg13_hv_nmos w=1u l=1u
XMT3 t2 half t3 VSS sg13_hv_nmos w=1u l=1u
XMT4 t3 half VSS VSS sg13_hv_nmos w=1u l=1u

* Shunt
XMS VSS out VSTORE VSTORE sg13_lv_pmos w=10u l=0.3u       ; 0.4 mA at 1.45 V, 3 nA off at ff_hot
.ends shunt
