# gma cells gave 69 nS instead of 0.6 mS

Seen: typical ac, the current of gma1 per volt at FB1 was 6.9e-8 S; the buffer's loop showed no
Miller effect (first pole near 150 kHz instead of about 1 kHz).
Cause: the folding sinks were 60 uA against 55 uA from each pair device, so each cascode was
meant to carry 5 uA; with the mirrors' few per cent of error the cascodes were off and the PMOS
mirror's gate sat at VDD.
Fix: sinks of 150 uA a side (100 uA left for each cascode) and a PMOS mirror at that current
(cells/pelad_gma.spice). gma1 then measured 0.63 mS.
