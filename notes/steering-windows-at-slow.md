# Steering windows still overlapped at slow with switches in moderate inversion

The first rework of the B1 steering had 12-finger switches (96u/1u nMOS, 144u/1u pMOS) and
references made of one switch finger over a self-cascode. It held gm1 within 13.8 % at typical,
but at slow both switches carried 130 to 200 uA from 0.95 to 1.75 V and gm1 varied by 31.5 %,
which is the regeneration of review R10 again.

At 3.0 V and 105 C the two pairs take 1.1 V (nMOS) and 1.2 V (pMOS) of gate-source voltage at
60 uA a side, which leaves about 0.7 V. The switches went from a few uA to the whole tail over
about 0.2 V of TN or TP, and the references held the tails at 0.22 V (TN) and 0.25 V
(VDD - TP) at full steer. Together that is more than the 0.7 V left.

The switches are now 24 fingers at 5 uA a finger (192u/1u and 288u/1u), near weak inversion, and
the self-cascode references hold TN at 0.14 to 0.18 V and VDD - TP at 0.13 to 0.17 V at full steer
(pelad_input). The tails lose up to a quarter of their current there, which the mirror ratios
(3:7 and 4:15) make up. At slow the two windows now meet at 1.43 V with 3.2 uA in each switch,
and gm1 varies by 10.6 %, 14.3 %, 11.3 % and 14.2 % at typical, slow, slow_cold and fast.
