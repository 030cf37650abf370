# Signal loop is negative at DC below the servo

Swept from 100 Hz, the return ratio at B is about -78 000 in every source
case at tt (97.9 dB at 178.9 degrees at 100 Hz). Its phase therefore starts
on -180 degrees, and the low band's margin is 0.3 to 1.0 degrees in every
case (loop bench, tt, extracted core with the other blocks' schematics).
The margins at the crossover are unchanged (67.9 degrees worst in the
50 ohm range, 75.6 in the 200 ohm range).

## Cause

With the loop broken at B, the servo still closes a loop of its own. The
fold current enters D and reaches X through R2, Q1 carries X to E, and the
output units' emitters sit on E. With B held, a higher E lowers the Q3B
current, and the servo answers with more fold current. This inner loop is
positive feedback. Measured with B held by 1 F to VSS and the loop bench's
bias probe at tt, its return ratio is 45 dB at -183 degrees at 100 Hz, a
gain of about 180. T at B therefore has a pole in the right half-plane and
starts on the negative real axis. The closed loop is stable, because the
Nyquist plot of T makes the encirclement of -1 that this pole requires, but
the amplifier depends on the signal loop's gain to hold the servo's inner
loop. The servo's hold input, raised while the output units are out of
range, keeps the inner loop from acting during a burst.

With the servo frozen instead (1 F from the fold source's gate to VDD, tt,
IN open), T at 100 Hz is +83 000 at 0 degrees, so the sign comes from the
servo alone.

A zero in series with the integrating capacitor does not change this,
because it leaves the servo's gain at DC as it is. The servo's correction
must instead stay off the path from D through X to E that its own input
sees, or the gain of that inner loop must stay below 1 at DC.

## Second limit with IN open

With the servo frozen, the 50 ohm range with IN open still comes within
18.4 degrees of -180 at 10.6 MHz, where |T| is 40 dB (tt). This is the
pole of the path through R2 to X that the note on the IN-open margin
describes. The low band's row cannot be met in that case by any change to
the servo, and needs the phase of the signal loop itself lifted near
10 MHz.

## How it is measured

The loop bench sweeps the signal loop from 100 Hz, 40 points a decade, and
the post refuses a sweep that starts higher. Each crossing's margin is
180 degrees plus the phase of T wrapped into (-360, 0], so it does not
depend on where the phase starts. The low band's margin of a case is the
least distance of the phase from -180 degrees, modulo 360, at any point
below its top crossover where |T| is above 1. A phase that passes through
-180 degrees gives 0.

## Sensing E beside the units

A fourth way was tried and not kept. An npn at Q1's current density with its
base on X and an emitter resistor to VSS adds E over that resistor to the
servo's sense current, with its collector on the sense node under a Q3B-style
cascode. With B held, a higher X then raises the sense current, so the
servo's own loop through D, X and E turns negative. The reference resistor
was lengthened to match the added current. Loop bench at tt, extracted core
with the other blocks' schematics:

| sense device | T at 100 Hz | least distance from -180 degrees |
|---|---|---|
| none (as built) | -78 000 | 0.26 deg (50 ohm), 0.06 deg (200 ohm) |
| Nx=5 over 207 ohm, 0.31 mA | +27 500 at 0.3 deg | 0.35 deg (50 ohm), 0.55 deg (200 ohm) |
| Nx=2 over 420 ohm, 0.15 mA | +86 000 at 1.1 deg | 0.21 deg (50 ohm), 0.33 deg (200 ohm) |

The sign at DC is right with the sense device, but the phase of T then rises
through +180 degrees between 10 kHz and 300 kHz while |T| falls from about
90 to 70 dB. The servo's loop with B held is now negative but about 25 times
stronger than in normal operation, where the signal loop divides the fold
current by about four, and it has too little margin of its own, so T carries
a complex pair in the right half-plane. The crossover margins and the bias
loop were unchanged (67.5 and 75.8 degrees, pm_bias 89 degrees).

With the servo frozen in the same run, the IN-open case of the 50 ohm range
still comes within 18.4 degrees of -180 at 10 MHz and the 200 ohm transducer
within 25.1 degrees at 1 MHz, so the row also needs the signal loop's phase
lifted between 1 and 10 MHz, where the X node's pole (R2 with about 22 pF in
the 50 ohm range) sets it.
