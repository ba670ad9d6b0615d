* pelad_core: the core to be drawn as one layout: B2 (FVFs, floating pair), B3 (output pair),
* the two active-feedback transconductors (B4) and the compensation network.
* Hand-written SPICE level above the leaf cells (the architecture, Signal path and the four parts
* of the compensation). Until the core is drawn it carries estimated wire loads (CW*), the only
* ideal elements here.
*
* Compensation values and why (first cut, chosen on the transistor circuit at the typical corner;
* the nodal model's planning sizing found no feasible point with its guessed parasitics, see
* notes/local-loop-instability.md):
* - The local active loops X -> OUT -> Ca -> gma -> X close with a pole pair whose square frequency
*   is about gm3 (gm1 Ca' + gma Ca) / (C_X CL Ca') and whose damping is about g_fb / (2 Ca' w0),
*   Ca' = Ca + C_FB. With C_X of a few tenths of a pF the pair sat above 1 GHz with almost no
*   damping and the buffer oscillated near 100 to 150 MHz (R4). C_X is therefore set by design:
*   Cc (current buffer into CCS, part 1) loads XGP, and CXN, CXP load each summing node, since the
*   floating pair alone cannot carry one node's damping to the other (second review, case 4).
* - Ca2 with gma2 (four units, about 2.4 mS) carries most of the Miller-like effect; Ca1 with gma1
*   (one unit) is small: the PMOS path through FVF1 is the slower one.
.subckt pelad_core VDD VSS XGN XGP CCS OUT NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H
xfvf VDD VSS XGN XGP GN GP NB NC PB PC ABN ABP EN_H ENB_H HOLD_H HOLDB_H pelad_fvf
xout VDD VSS GP GN OUT pelad_out
* gma1 (PMB): one unit, OUT -> Ca1 -> FB1, current into XGP
xgma1 VDD VSS FB1 XGP NB NC PB PC HOLD_H HOLDB_H pelad_gma
* gma2 (PMP): six units in parallel (about 3.3 mS; g_fb2 about 3 mS damps the local pair), each its
* own instance (own mismatch), current into XGN
xgma2a VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2b VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2c VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2d VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2e VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
xgma2f VDD VSS FB2 XGN NB NC PB PC HOLD_H HOLDB_H pelad_gma
* --- compensation network (cap_cmim: about 1.5 fF/um2 plus fringe; rsil: about 7 Ohm/sq)
XCc GN CCS cap_cmim w=36.5u l=36.5u m=1 ; Cc 2 pF: current buffer into CCS, damps XGP (part 1)
XCXN XGN VSS cap_cmim w=44.7u l=44.7u m=1 ; CXN 3 pF: damping capacitance of XGN, where gma2's current enters
XCXP XGP VSS cap_cmim w=51.6u l=51.6u m=1 ; CXP 4 pF: with Cc, about 6 pF at XGP
XRm XGP RMC VSS rsil w=1u l=70u m=1 b=0 ; Rm 500 Ohm (part 2)
XCm RMC GP cap_cmim w=18.2u l=18.2u m=1 ; Cm 0.5 pF: damps FVF1's output resonance
XCa1 OUT FB1 cap_cmim w=18.2u l=18.2u m=1 ; Ca1 0.5 pF (part 3)
XCB1 FB1 VSS cap_cmim w=11.5u l=11.5u m=1 ; CB1 0.2 pF, the designed capacitor at FB1
XCa2 OUT FB2 cap_cmim w=45u l=45u m=1 ; Ca2 3 pF (part 4)
* --- estimated wire loads until the core is drawn (ideal capacitors, marked as such)
CWXGN XGN VSS 50f ; estimated wire load
CWXGP XGP VSS 50f ; estimated wire load
CWGN GN VSS 50f ; estimated wire load
CWGP GP VSS 50f ; estimated wire load
CWOUT OUT VSS 100f ; estimated wire load
.ends pelad_core
