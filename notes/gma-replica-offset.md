# 64 mV systematic offset from the gma reference diode

At the typical operating point with four gma2 units, OUT sat at 1.586 V for 1.65 V in, and the
gma1 pair carried 52.4 and 57.7 uA.

The pair's reference VR came from a diode whose fingers (5u) differed from FB's diode fingers
(10u), and whose source mirror had another finger width than FB's. Narrow-width effects put VR
10 mV off FB, and each unit put about 5 uA into the summing node, which stage 1 (0.6 mS)
cancelled with an input error.

VR's diode and source are single fingers of FB's diode and source (pelad_gma). The offset fell
below 1 mV. Mismatch of the same kind (second review, case 1) is still to be budgeted.
