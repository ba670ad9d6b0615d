# gma cells gave 69 nS instead of 0.6 mS

In the typical ac, the current of gma1 per volt at FB1 was 6.9e-8 S, and the buffer's loop showed
no Miller effect (first pole near 150 kHz instead of about 1 kHz).

The folding sinks were 60 uA against 55 uA from each pair device, so each cascode was meant to
carry 5 uA. With the mirrors' few per cent of error the cascodes were off and the PMOS mirror's
gate sat at VDD.

The sinks carry 150 uA a side, which leaves 100 uA for each cascode, and the PMOS mirror runs at
that current (pelad_gma). gma1 then measured 0.63 mS.
