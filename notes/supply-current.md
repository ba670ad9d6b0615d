# Eight gma2 units drew 6.02 mA

At the typical operating point with eight gma2 units, the buffer drew 6.02 mA from VDD, over the
6 mA row.

Each gma unit draws about 0.34 mA (a 100 uA tail, a 50 uA FB diode and its replica, and two 100 uA
cascode branches).

Six units draw 5.31 mA at typical, and settling rose from 43.4 to 52.9 ns. Lowering each unit's
cascode current to 70 uA instead gave 5.51 mA and 51.2 ns.
