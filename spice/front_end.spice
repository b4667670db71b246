* Boxtide front end: series capacitor, transformer and harvester core
.subckt front_end RFIN RFGND CODE0 CODE1 CODE2 CODE3 VSTORE VSS lp_scale=1 ls_scale=1

* Cser, with the bank this makes the network double-tuned
XCSER RFIN PRI cap_cmim w=12.1u l=12.1u                 ; 220 fF, sets the match at 0 dBm with the bank near mid-code
XWPRI PRI VSS cparasitic c=5f

XXFMR PRI RFGND SECP SECN transformer lp_scale={lp_scale} ls_scale={ls_scale}
XCORE SECP SECN CODE0 CODE1 CODE2 CODE3 VSTORE VSS harvester_core
.ends front_end
