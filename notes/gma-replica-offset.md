# 64 mV systematic offset from the gma reference diode

Seen: typical operating point with four gma2 units: OUT at 1.586 V for 1.65 V in; the gma1
pair carried 52.4 and 57.7 uA.
Cause: the pair's reference VR came from a diode whose fingers (5u) differed from FB's diode
fingers (10u) and whose source mirror had another finger width than FB's; narrow-width effects
made VR 10 mV off FB, and each unit put about 5 uA into the summing node, which stage 1 (0.6 mS)
cancelled with an input error.
Fix: VR's diode and source are single fingers of FB's diode and source (cells/pelad_gma.spice).
Offset fell below 1 mV. Mismatch of the same kind (second review, case 1) is still to be budgeted.
