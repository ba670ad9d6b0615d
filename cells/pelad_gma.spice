* pelad_gma: B4, one unit of the active-feedback transconductors (gma1 is one unit, gma2 several
* in parallel, each its own instance so that each has its own mismatch).
* Hand-written source of the leaf cell; cells/pelad_gma.sch and .sym are generated from it by
* tools/spice2sch.py. The architecture, Signal path, rules (a) and (c):
* - FB has its DC path inside the cell: a diode-connected NMOS (MD) fed by a PB source, whose
*   conductance gm(MD) is about the pair's gm: the "conductance near gma to AC ground";
* - the pair's other gate is a replica of that diode (MDR, 1/5 width at 1/5 current), so the pair
*   balances where FB sits and gives zero DC current at balance; the hold ties FB to that level;
* - the output is a folded cascode on the NC/PC bias lines (OUT can sit anywhere from 0.8 to 2.4 V,
*   which covers XGP and XGN).
* Sign: FB rising lowers M1's current, so the mirror sources more into OUT: a current into OUT
* in phase with the voltage on FB, as a Miller capacitor from OUT would give.
.subckt pelad_gma VDD VSS FB OUT NB NC PB PC HOLD_H HOLDB_H
* --- FB's DC path and the pair's reference
XMD FB FB VSS VSS sg13_hv_nmos w=25u l=0.5u ng=5 m=1 ; 50 uA: gm about 0.6 mS, like the pair's; short for little C at FB
XMDS FB PB VDD VDD sg13_hv_pmos w=40u l=1u ng=5 m=1 ; 50 uA, 5 bias units
XMDR VR VR VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1 ; replica of MD: one of its five fingers
XMDRS VR PB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 m=1 ; 10 uA, one bias unit (one of MDS's five fingers)
* --- PMOS pair, 50 uA a side
XM1 F1 FB TS TS sg13_hv_pmos w=60u l=0.5u ng=6 m=1 ; FB side, gm about 0.55 mS; short: its gate capacitance divides Ca's signal
XM2 F2 VR TS TS sg13_hv_pmos w=60u l=0.5u ng=6 m=1 ; reference side
XMT TS PB VDD VDD sg13_hv_pmos w=80u l=1u ng=10 m=1 ; tail 100 uA, 10 bias units
* --- folded cascode: NMOS sinks 150 uA a side, so that 100 uA is left for each cascode at balance;
*     the mirror is a PMOS low-voltage cascode at that current, short and at about 0.3 V overdrive,
*     which puts its pole (mirror gm over the gate capacitance of both devices) near 400 MHz: the
*     half of the output current that passes through the mirror must not lag near the UGB (R4)
XMF1 F1 NB VSS VSS sg13_hv_nmos w=30u l=1u ng=15 m=1 ; 15 bias units
XMF2 F2 NB VSS VSS sg13_hv_nmos w=30u l=1u ng=15 m=1 ; 15 bias units
XMC1 GA NC F1 VSS sg13_hv_nmos w=20u l=0.5u ng=2 m=1 ; cascode, mirror side, 100 uA
XMC2 OUT NC F2 VSS sg13_hv_nmos w=20u l=0.5u ng=2 m=1 ; cascode, output side, 100 uA
XMM1 PM1 GA VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2 m=1 ; mirror, |Vgs| about 1.0 V; gate at the cascode drain
XMM2 PM2 GA VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2 m=1 ; mirror output
XMQ1 GA PC PM1 VDD sg13_hv_pmos w=48u l=0.5u ng=4 m=1 ; cascode, mirror side: |Vgs| 0.86 V leaves the mirror 0.6 V
XMQ2 OUT PC PM2 VDD sg13_hv_pmos w=48u l=0.5u ng=4 m=1 ; cascode, output side
* --- hold: FB tied to the reference level (transmission gate)
XMH1 FB HOLD_H VR VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 ; hold switch, NMOS half
XMH2 FB HOLDB_H VR VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; hold switch, PMOS half
.ends pelad_gma
