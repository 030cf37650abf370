# Recovery after an overload burst

The overload bench plays a 5 MHz burst of ten cycles through each
transducer model, with 0.28 to 0.30 Vpp at the pad (more than five times
the 50 mVpp of full scale, because the saturated amplifier no longer
matches the source), and a 2 MHz pilot that stays small throughout. The post takes the
time from the burst's end until the load level is within 1% of idle and the
pilot's gain within 0.1 dB, and the residual on the load over the last 4 us
after the pilot is fitted out.

## Oscillation after the burst

Before the switched capacitor at X, the amplifier at slow_cold in the
50 ohm range did not come back: after the burst it kept oscillating at
about 50 MHz with 0.5 Vpp on the load and 0.35 Vpp at the pad, and the
transient slowed to 15,000 points a microsecond. It is the kind of lock-in
that a 500 mVpp tone through the cable had shown at slow_cold, where the
IN-open margin was about 31 degrees. With the capacitor the worst 50 ohm
margin is 53 degrees (slow_cold), and the residual on the load over the
last 4 us is under 20 uVpp at every corner.

## Slow level recovery

The burst rectifies in the output units and in the servo's input pair, so
the servo's integrator is pushed off its operating point during the burst,
and it takes the servo's own time constant (crossover 90 kHz) to bring the
fold current back. The load level is back within 1% after 5.35 us at tt,
4.25 us at slow_cold and 6.35 us at fast_hot, against the project's 5 us.
Each way of making the servo faster cost another row:

| change to the servo | recovery | what it cost |
|---|---|---|
| integrator halved (180 kHz) | 3.5 us at tt, 4.05 us at fast_hot | noise figure 0.2 dB higher, from the servo's noise on the fold source's gate |
| sense and reference resistors doubled (160 kHz) | 3.8 to 4.3 us | THD at fast_hot -38.7 dBc and range settling 300 ns, from the larger swing at the sense node |
| input pair current doubled | 3.8 to 4.3 us | thd_r200 at slow_cold -40.0 dBc, at the limit |
| RC filter at the servo's inputs | no recovery within 18 us | |

The first two were measured before the output window's redesign. The servo
is kept as it was, and the row stays open. A servo that is held while the
output is overloaded, rather than a faster one, is the way to close it.

## Transient stopping in Q1

With a 300 mV burst (about 0.42 Vpp at the pad), the transient at fast_hot
in the 200 ohm range stopped on "timestep too small" in Q1 during the burst,
where Q1 saturates hard. Self-heating off, a clamp on stage 1's output, a
larger Newton iteration limit, trapezoidal integration, rshunt and a gmin
of up to 1 nS did not help. The burst is now 200 mV, which still puts 0.28
to 0.30 Vpp on the pad (more than five times full scale), and the bench
raises gmin to 100 pS.

## The same servo at a PD release

The servo also sets how fast the output settles after a release. With the
faster servos above, the PD release settled in 5.0 to 6.6 us; with the
servo as kept it takes 7.7 to 8.7 us at the three corners, and 10.58 us at
the passives crossing (ss devices with res and cap at bcs) after a ramp with
PD high, against the 10 us row. That crossing is not a corner that CI can
run, so it stays listed in `signoff/pending`.
