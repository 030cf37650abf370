# Signal loop margin with IN open and behind the cable

With the loop bench working, the signal loop's worst margin in the 50 ohm
range was 30.8 degrees at typical (transducer behind 0.5 m of cable) and
31.2 degrees at fast_hot (IN open). With IN open, or near the cable's
quarter-wave resonances, X is driven only through R2, and the path from B
through Q3A, M4, D and R2 to X carries a pole at (R2 + 50 ohm) x 5.4 pF,
set by the termination capacitor. In the 50 ohm range R2 is 0.62 kohm, so
this pole sits near 45 MHz, inside the loop's bandwidth.

Fix: a second capacitor of 16.2 pF (three 5.4 pF cmim units, because one
cmim holds at most 8 pF) from X to a plate node that an HV NMOS, sized as
MR and driven by MR's gate, grounds in the 50 ohm range only. In the
200 ohm range the switch is open and the capacitor does not load X. The
plate returns to VSS through 100 kohm of rhigh, because a power-down in the
200 ohm range pulls X down and leaves the plate charged below VSS, which
would kick X at the next change to the 50 ohm range. In a trial with a
22 us power-down in the 200 ohm range, the plate was left at -0.29 V
without the resistor and at -0.02 V with it. In the settle bench's 2 us
power-down X falls by only 50 mV, and the resistor makes no difference to
the range settling there (87.1 ns at typical either way).

Schematic results of the loop bench with the final cells, after the output
stage was redesigned (worst margin over every crossing of each case, in
degrees):

| case | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 ohm reference | 80.5 | 53.3 | 86.6 |
| 50 ohm range, IN open | 72.6 | 54.4 | 68.4 |
| transducer behind 0.5 m | 68.9 | 57.0 | 67.4 |
| transducer behind 1.0 m | 79.5 | 72.8 | 69.1 |
| transducer behind 1.5 m | 78.4 | 72.3 | 70.6 |
| 200 ohm reference | 91.1 | 90.0 | 79.6 |
| 200 ohm range, IN open | 75.2 | 88.8 | 53.5 |
| direct transducer | 122.0 | 52.8 | 108.1 |
| bias loop | 89.2 | 88.8 | 89.5 |

When the capacitor was added, the worst S11 improved to -16.5, -15.1 and
-16.6 dB in the 50 ohm range
(typical, slow_cold, fast_hot) and is unchanged in the 200 ohm range. The
noise figure moved by under 0.01 dB.
