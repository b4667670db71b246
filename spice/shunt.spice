* Overvoltage shunt on VSTORE, self-referenced
.subckt shunt VSTORE VSS

* Taps at half and four fifths of the node
* Every diode sits in its own well and carries its stack's current, so the taps divide the node
* exactly at DC. On a cold start the diodes pass picoamps and the MIM caps set the division.
XDH2 VSTORE half half VSTORE sg13_hv_pmos w=0.7u l=23u    ; hv and long, to pass little at 1.0 V at ff_hot
XDH1 half VSS VSS half sg13_hv_pmos w=0.7u l=23u
XCH2 VSTORE half cap_cmim w=17.3u l=17.3u                 ; 450 fF, well above the gates on half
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
* The pair balances where top - half, 0.3 of the node, equals the hv device's extra threshold
* over the lv one, about 0.41 V. Process and temperature move both thresholds alike, so the
* clamp stays within 20 mV over the corners (knee_v, signoff sim signoff/boxtide.toml shunt).
* Fingers of 1 um (lv) and 4 um (hv) keep the geometry at which the clamp was flattened over
* the corners, and add area for matching.
XMLV p half tail VSS sg13_lv_nmos w=5u l=1.3u ng=5         ; 1.3 um channel balances ss_cold against ff_hot
XMHV out top tail VSS sg13_hv_nmos w=28u l=1u ng=7         ; 7.3 times the lv device's W/L sets the clamp
XP1 p p VSTORE VSTORE sg13_lv_pmos w=3u l=4u               ; mirror, 12 um2 for matching
XP2 out p VSTORE VSTORE sg13_lv_pmos w=3u l=4u

* Tail from half the node
* Its gate rises by 0.18 V between 1.0 V and the clamp, so it passes 2.3 nA at 1.0 V and 90 nA
* at 1.3 V at tt (signoff sim signoff/boxtide.toml shunt --corner tt).
XMT1 tail half t1 VSS sg13_hv_nmos w=1u l=1u
XMT2 t1 half t2 VSS sg13_hv_nmos w=1u l=1u
XMT3 t2 half t3 VSS sg13_hv_nmos w=1u l=1u
XMT4 t3 half VSS VSS sg13_hv_nmos w=1u l=1u

* Shunt
XMS VSS out VSTORE VSTORE sg13_lv_pmos w=10u l=0.3u       ; 0.3 um leaks far less than 0.13 um at ff_hot
.ends shunt
