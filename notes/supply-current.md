# Eight gma2 units drew 6.02 mA

Seen: typical operating point with eight gma2 units: 6.02 mA from VDD, over the 6 mA row.
Cause: each gma unit draws about 0.34 mA (tail 100 uA, FB diode 50 uA and its replica, two 100 uA
cascode branches).
Fix: six units (5.31 mA at typical); settle rose from 43.4 to 52.9 ns. Lowering each unit's
cascode current to 70 uA instead gave 5.51 mA and 51.2 ns.
