# Output stage through a 1 Vpp burst and a fast ramp

A diode T/R switch lets about 1 Vpp of the transmit pulse reach the pad. The
overload bench therefore plays its burst at two levels, the 0.3 Vpp of the
first bench and one sized at each corner for 1 Vpp on the pad. The deck sizes
the high burst from a short run that stops 1 us into a trial burst of 0.7 V,
and the post fails unless the pad swings 0.9 to 1.1 Vpp during the burst.

## What the burst does

In each cycle of the burst Q1 saturates on the positive half and cuts off on
the negative half, so the signal loop is open. On the positive half c2 falls
to 0.16 V, which puts 2.03 V across the stage 1 load's LV PMOS (tt). On the
negative half stage 2 lets B fall to the trickle follower's level, the units
drop to about 10 uA under cascode gates that stay at their working level, and
every unit reaches Vce 1.64 V (tt). On a 1 us supply ramp the Q3B and Q5
cascode gate line comes up after OUT and sense, and the fold source MF sees
1.7 V at slow_cold because vpf follows VDD on the integrator's capacitors
while F lags. The vce bench does not play the burst or the 1 us ramp yet, so
its rows do not cover these cases.

## Design that was tried and not kept

A branch of the design added the parts below. Figures are from the extracted
core with the other blocks' schematics.

| block | change | result |
|---|---|---|
| kotar_gain | HV NMOS follower (600 um) on c2, gate at VDD less 1.4 V | stage 1 load at 1.45 V instead of 2.03 V (tt), still above 1.32 V because the clamp must supply up to 12 mA of Q1's current; a 200 um follower left 1.59 V |
| kotar_bias | 15 uA more in the trickle follower's diode while PD is low | a floor of about 25 uA in every unit |
| kotar_bias | follower current sensed through a 1/20 mirror, stretched about 0.8 us, driving the servo's hold | the servo is held from the first negative half of the burst |
| kotar_bias, kotar_output | replica 0.28 V lower on hold, the vgc, ga and gb filters bypassed | largest Vce 1.53 V at tt after 1.57 and 1.54 V with smaller steps |
| kotar_output | HV NMOS catches on ga and gb, F catch widened to 10 um | the cascodes' 2.30 V on the 1 us ramp fell below 1.32 V, MF still at 1.74 V (slow_cold) |

The branch missed the 1.5 V Vce row at every corner through the burst (1.53 V
at tt, 1.63 V at slow_cold, 1.51 V at fast_hot), and its overload recovery
was still set by the servo (5.75 us at tt, 5.1 us at fast_hot): the detector
saw only the negative half of the burst, and in its first 150 ns the servo
moved its integrator by about 15 mV, which took about 2 us to undo. It also
broke the startup_pd row at slow_cold (12.09 us against 10 us), because the
detector asserted hold once the power-down level switch had fallen while the
loop was still starting, so the servo froze before the fold reached its
current (8.83 us with hold tied low). The branch was therefore not merged,
and the servo's hold input is tied low.

## What is left

A detector that also sees the positive half (the c2 clamp conducting or Q1
saturating) and stays off until the loop has started, a clamp on c2 that
does not have to carry Q1's current (an HV load device, or a clamp on Q1's
collector ahead of the cascode), and a clamp on vpf during the ramp. The
vce bench then plays the burst and ramps in 1, 10 and 100 us.
