* Boxtide harvester core: tuning bank and rectifier on the secondary
.subckt harvester_core SECP SECN CODE0 CODE1 CODE2 CODE3 VSTORE VSS
XBANK SECP SECN CODE0 CODE1 CODE2 CODE3 VSTORE VSS tuning_bank
XRECT SECP SECN VSTORE VSS rectifier

* Estimated wire loads on the secondary
XWSP SECP VSS cparasitic c=8f
XWSN SECN VSS cparasitic c=8f
.ends harvester_core
