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

## Servo hold on the second 1 Vpp branch, not kept

A servo hold was built on the second branch of "Output stage through a 1 Vpp
burst and a fast ramp", whose overload flags it uses. The hold opens both
branches of the servo pair at their sources, armed by a latch once the loop
has been in range for about 2 us, so that it stays off while the loop
starts. It is set by the units sitting at their floor, by Q1 saturating, and
by a surge detector on stage 2's current, which fires in the first positive
half cycle. While held, the vpf clamp is cut (it leaks about 0.2 uA) and the
gate lines of the stage 1 load and of M4 float, so that a burst cannot pull
them through their filters, and 5 pF on the pair's gate limits the first
half cycle's push into vpf.

Recovery, the later of level and gain, overload bench on that branch,
extracted core with the other blocks' schematics:

| corner | 50 ohm, 0.3 Vpp | 50 ohm, 1 Vpp | 200 ohm, 0.3 Vpp | 200 ohm, 1 Vpp |
|---|---|---|---|---|
| tt | 1.65 us | 2.25 us | 1.65 us | 1.5 us |
| slow_cold | 1.3 us | 1.45 us | 1.2 us | 1.45 us |
| fast_hot | 1.3 us | 2.05 us | 1.3 us | 2.5 us |

That meets the 5 us row at both levels and misses the 2 us one at tt and
fast_hot. It was not merged, because the branch under it raised nf_r50 at
fast_hot to 5.5 dB and cost the signal loop 11 degrees at slow_cold, and
because the merge of both branches stopped on "timestep too small" in Q1
in the nodeset transient. Its failed variants were a hold on the floor flag
alone (3.0 us level, the vpf clamp's leak), the stage 1 load's line through
its filter (gain 1 dB low at 1.5 us), the line tied to IREF (IREF itself
moves in the burst), a surge threshold of twice the idle current (10 ns
ahead of the floor flag only) and an RC filter on the pair's output gate
(vpf 8 mV low at the release).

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
PD high, against the 10 us row. Since the release waits for the loop's
start (note "Power-down entry and wake-up"), it takes 5.1 to 7.2 us at the
corners and 2.7 to 7.3 us at the crossings, so the row holds there too.
