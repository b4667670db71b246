* Boxtide 1:2 input transformer, lumped model of a stated coil
* The kit has no inductor model, so the windings are ideal L with series loss
* resistors, and every capacitance is worked out below from the coil's geometry
* and the kit's metal stack.
*
* Geometry: one octagonal coil of six interleaved rings in TopMetal2 (3.0 um
* thick, bottom 11.2 um above the silicon, oxide er 4.1), from the outside
* S1 P1 S2 S3 P2 S4, so the secondary has four turns and the primary two.
* Rings 5 um wide with 6 um between them, outer ring centred on a radius of
* 120 um (about 245 um across), crossunders in TopMetal1. The rings are taken
* as circles of their centre radius.
*
* LS, LP and k come from Grover's coaxial-loop formulas summed over the rings
* (each ring 5 um by 3 um, mutual inductance of every pair): LS 3.81 nH,
* LP 1.21 nH, k 0.746. Interleaving keeps k below a stacked pair's and the
* interwinding capacitance to sidewalls only.
.subckt transformer RFIN RFGND SECP SECN lp_scale=1 ls_scale=1
.param lp=1.205e-9 ls=3.81e-9 kc=0.746
.param f0=5.8e9

* Ring centre radii (um)
.param wr=5 sr=6 pitch={wr + sr}
.param rs1=120 rp1={rs1 - pitch} rs2={rs1 - 2 * pitch} rs3={rs1 - 3 * pitch}
.param rp2={rs1 - 4 * pitch} rs4={rs1 - 5 * pitch}

* Kit extraction rules for TopMetal2 (aF/um2, aF/um): area and fringe to
* substrate, sidewall to a neighbour at spacing s as 227.323/(s + 1.893), and
* TopMetal2 over TopMetal1 for the crossunders. The area figure is the
* oxide's er 4.1 over 11.2 um, 3.23 aF/um2.
.param c_area=3.233e-18 c_fringe=31.175e-18 c_over=12.965e-18
.param c_side={227.323e-18 / (sr + 1.893)}

* Loss
* QS is held to 11.8 at 0 C. The metal alone gives about 15: 2325 um of ring is
* 465 squares at 11 mohm, 5.1 ohm, times 1.8 for skin (1.1 um deep at 5.8 GHz)
* and proximity. The rest stands for substrate loss, which the model has no
* other element for. The primary's 1162 um (232 squares) gives 2.6 ohm, times
* 1.8 is 4.6 ohm, so QP is 9.5 from the metal alone.
.param qp0=9.5 qs0=11.8
.param rp0={6.2831853 * f0 * lp / qp0}
.param rs0={6.2831853 * f0 * ls / qs0}
.model winding_metal r (tc1=3.9e-3 tnom=0)

* Substrate capacitance of each winding: area of its rings over their own
* pitch (the 6 um gaps are narrow against the 11.2 um height, so the band acts
* as one plate), plus fringe on the band's two outer edges, which are
* secondary rings. Secondary 2 pi 370 um x 11 um x 3.233 + 2 pi 185 um x
* 31.175 = 82.7 + 36.2 = 118.9 fF; primary 2 pi 185 um x 11 um x 3.233 =
* 41.3 fF. Each is split half to each terminal, the usual pi form.
.param csub_s={6.2831853 * (rs1 + rs2 + rs3 + rs4) * pitch * c_area + 6.2831853 * (rs1 + rs4) * c_fringe}
.param csub_p={6.2831853 * (rp1 + rp2) * pitch * c_area}

* Interwinding capacitance: sidewalls of the four primary-secondary neighbours
* at their mean radii, 2 pi 370 um x 28.8 aF/um = 67.0 fF, split half between
* the dotted ends and half between the others.
.param cw={6.2831853 * ((rs1 + rp1) / 2 + (rp1 + rs2) / 2 + (rs3 + rp2) / 2 + (rp2 + rs4) / 2) * c_side}

* Self-capacitance by stored energy. S2 and S3 are the only neighbouring
* turns of one winding, a quarter of the winding's voltage apart, so their
* 2 pi 92.5 um x 28.8 aF/um = 16.7 fF counts 1/16 (1.0 fF). Each winding's
* exit crossunder passes under three of its own rings (5 um x 5 um each),
* which carry up to the whole winding voltage: 3 x 0.32 fF.
.param cself_s={6.2831853 * (rs2 + rs3) / 2 * c_side / 16 + 3 * wr * wr * c_over}
.param cself_p={3 * wr * wr * c_over}

* Primary
LP RFIN p_loss {lp * lp_scale}
RP p_loss RFGND winding_metal r={rp0 * lp_scale}
CP RFIN RFGND {cself_p}
CPSUB RFIN RFGND {csub_p / 2}
* (the primary's other substrate half sits on RFGND and drops out)

* Secondary, floating with no centre tap
LS SECP s_loss {ls * ls_scale}
RS s_loss SECN winding_metal r={rs0 * ls_scale}
CS SECP SECN {cself_s}
CSSUBP SECP RFGND {csub_s / 2}
CSSUBN SECN RFGND {csub_s / 2}

* Between the windings
CWD RFIN SECP {cw / 2}
CWU RFGND SECN {cw / 2}

KPS LP LS {kc}
.ends transformer
