* Boxtide top level
.subckt boxtide RFIN RFGND VSTORE VSS VLOAD READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ CLK CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_LOAD CODE0 CODE1 CODE2 CODE3 DONE
+ lp_scale=1 ls_scale=1

XFE RFIN RFGND CODE0 CODE1 CODE2 CODE3 VSTORE VSS front_end lp_scale={lp_scale} ls_scale={ls_scale}

* Overvoltage clamp
XSH VSTORE VSS shunt

* Bias, release and load switch
XREF VSTORE VSS IBIAS VREF BIASOK reference
XDET VSTORE VSS IBIAS VREF BIASOK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VLOAD READY detector

* Search
XCMP VSTORE VSS SAMPLE SWAP CMP_CLK ROSE comparator
XCAL CLK BIASOK READY ROSE CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_LOAD
+ CODE0 CODE1 CODE2 CODE3 SAMPLE SWAP CMP_CLK DONE VSTORE VSS calibration
.ends boxtide
