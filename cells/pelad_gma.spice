* pelad_gma: B4, active-feedback transconductors gma1 and gma2
.subckt pelad_gma VDD VSS FB1 FB2 VMID FTM FTO CCS FBO NS PS HOLD_H HOLDB_H
* gma2: NMOS pair into the top folding nodes
XM2A FTM FB2 T2 VSS sg13_hv_nmos w=600u l=0.6u ng=60 m=1 ; 6.4 mS at 350 uA (gm/Id 18), 0.7 pF at FB2; at 0.45 um the kit's 3 nm length mismatch gives sigma(Vos) 4 to 5 mV, here 0.92 mV
XM2B FTO VMID T2 VSS sg13_hv_nmos w=600u l=0.6u ng=60 m=1 ; reference side on VMID
XM2T T2 NS VSS VSS sg13_hv_nmos w=140u l=1u ng=70 m=1 ; tail 0.7 mA at typical, 70 NS units from the servo
* gma1: PMOS pair into the bottom folding nodes
XM1A CCS FB1 T1 T1 sg13_hv_pmos w=300u l=0.45u ng=30 m=1 ; 0.95 mS at 50 uA, near weak inversion, sigma(Vos) 1.9 mV; own well at its source
XM1B FBO VMID T1 T1 sg13_hv_pmos w=300u l=0.45u ng=30 m=1 ; reference side on VMID
XM1T T1 PS VDD VDD sg13_hv_pmos w=80u l=1u ng=10 m=1 ; tail 0.1 mA at typical, 10 PS units from the servo
* hold: FB1 and FB2 to VMID
XH2N FB2 HOLD_H VMID VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; small, RB2 already holds FB2 near VMID
XH2P FB2 HOLDB_H VMID VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 ; PMOS half
XH1N FB1 HOLD_H VMID VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; as XH2N
XH1P FB1 HOLDB_H VMID VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 ; PMOS half
.ends pelad_gma
