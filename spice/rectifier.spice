* Boxtide two-stage cross-coupled differential-drive rectifier
.subckt rectifier SECP SECN VSTORE VMID VSS

* Stage 1, DC-coupled to the floating secondary
* Widths trade on-resistance at 0 dBm against the tank capacitance they add.
XMN1 SECP SECN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMN2 SECN SECP VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMP1 SECP SECN VMID VMID sg13_lv_pmos w=4.5u l=0.13u ng=3
XMP2 SECN SECP VMID VMID sg13_lv_pmos w=4.5u l=0.13u ng=3
XCMID VMID VSS cap_cmim w=30u l=30u                     ; 1.35 pF, 30 mV ripple at 0.2 mA

* Stage 2 on VMID, fed through coupling caps
* The NMOS sit in an isolated p-well on VMID, inside a deep n-well on VSTORE,
* because with the body on VSS AP and AN peak over 1.6 V drain-to-body near
* a 1.3 V node. Extraction gives no well diodes, so none are listed here.
XCCP SECP AP cap_cmim w=10u l=10u                       ; 150 fF, ten times the stage input
XCCN SECN AN cap_cmim w=10u l=10u
XMN3 AP AN VMID VMID sg13_lv_nmos w=3u l=0.13u ng=2
XMN4 AN AP VMID VMID sg13_lv_nmos w=3u l=0.13u ng=2
XMP3 AP AN VSTORE VSTORE sg13_lv_pmos w=4.5u l=0.13u ng=3
XMP4 AN AP VSTORE VSTORE sg13_lv_pmos w=4.5u l=0.13u ng=3
.ends rectifier
