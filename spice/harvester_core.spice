* Boxtide harvester core: tuning bank and rectifier on the secondary
.include tuning_bank.spice
.include rectifier.spice

.subckt harvester_core SECP SECN CODE0 CODE1 CODE2 CODE3 VSTORE VSS
XBANK SECP SECN CODE0 CODE1 CODE2 CODE3 VMID VSS tuning_bank
XRECT SECP SECN VSTORE VMID VSS rectifier
.ends harvester_core
