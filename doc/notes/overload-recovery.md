# Recovery after an overload burst

The overload bench plays a 5 MHz burst of ten cycles through each
transducer model, with about 0.42 Vpp at the pad (eight times the 50 mVpp
of full scale, because the saturated amplifier no longer matches the
source), and a 2 MHz pilot that stays small throughout. The post takes the
time from the burst's end until the load level is within 1% of idle and the
pilot's gain within 0.1 dB, and the residual on the load over the last 4 us
after the pilot is fitted out.

## Oscillation after the burst

Before the switched capacitor at X, the amplifier at slow_cold in the
50 ohm range did not come back: after the burst it kept oscillating at
about 50 MHz with 0.5 Vpp on the load and 0.35 Vpp at the pad, and the
transient slowed to 15,000 points a microsecond. This is the same lock-in
that the 500 mVpp tone through the cable showed, at the IN-open margin of
about 31 degrees. With the capacitor, the worst 50 ohm margin is near
70 degrees and the output is quiet within 2 us of the burst at every
corner.

## Slow level recovery

With the servo's first integrator (crossover 90 kHz), the load level was
still 1% off its idle value 5.25 us after the burst at typical. The burst
rectifies in the output units, so the servo's integrator is pushed off its
operating point during the burst, and it takes the servo's own time
constant to bring the fold current back.

Halving the integrator capacitor raised the crossover to 180 kHz and cut
the recovery to 3.5 us, but doubled the servo's noise voltage on the fold
source's gate at 5 MHz and cost 0.2 dB of noise figure in the 50 ohm range.
The servo's sense and reference resistors were doubled instead (200 ohm
and 4.8 kohm), which doubles its gain without adding channel noise. The
crossover is now 160 kHz with about 88 degrees of margin, the recovery
3.9 to 4.3 us, and the noise figure within 0.01 dB of before.

## Transient stopping in Q1

At fast_hot in the 200 ohm range the transient stopped on "timestep too
small" in Q1 during the burst, where Q1 saturates hard. Self-heating off,
a clamp on stage 1's output, a larger Newton iteration limit and trapezoidal
integration did not help. The bench sets gmin to 1e-10 S, which leaks at
most 0.1 nA across a junction at these levels, and then completes at every
corner.
