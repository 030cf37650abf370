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

## Second branch, not kept

A second branch built the parts that the first one lacked and had the vce
bench play the 1 Vpp burst through each transducer and ramp VDD in 1 us,
10 us and 100 us. Its parts:

| block | part | what it does |
|---|---|---|
| kotar_gain | HV PMOS cascode under the stage 1 load, gate one diode and 0.65 V below VDD | takes c2's swing, so the LV load keeps 0.35 V and no clamp carries Q1's current |
| kotar_gain | saturation flag (ob), stretched about 0.5 us | marks Q1 saturating, a quarter cycle before the units fall |
| kotar_output | one HV NMOS follower from B into each unit's collector, switched at its gate | a current floor of about 40 uA a unit while B sits at its floor |
| kotar_output | 70% of each cascode gate line's capacitance to VDD, an HV PMOS pull-up on F during a fast ramp | the lines and F follow a 1 us ramp without a DC path |
| kotar_bias | overload level on the replica, vgc filter bypassed while the units sit at their floor | the cascode gates drop with the units |

Vce bench on that branch, extracted core with the other blocks'
schematics:

| corner | Vce | LV device |
|---|---|---|
| tt | 1.456 V, Q3B1 at the PD entry | 1.295 V, a Q3A cascode on the 1 us ramp |
| slow_cold | 1.474 V | 1.230 V |
| slow_cold, VDD 2.625 V | 1.514 V, Q3B1 at the PD entry | |
| fast_hot | 1.449 V | 1.307 V, a Q3B cascode in the 50 ohm burst |

Every burst put 1.0 Vpp on the pad, and within the bursts Vce stayed at or
below 1.475 V. The branch was not merged, because it broke three locked rows
that the landed design meets. The signoff sim of its noise, thd, loop,
startup, overload and vce benches at the three corners, with the power-down
release below merged into it, gave:

| row | branch | design as kept, CI run of 25 December 2026 |
|---|---|---|
| nf_r50, fast_hot | 5.53 dB | 4.27 dB |
| nf_r200, fast_hot | 2.31 dB | 1.69 dB |
| pm_signal_r50, slow_cold | 39.2 deg | 50.8 deg |
| vce, fast_hot | no value, the transient stopped on "timestep too small" in Q1 at 34.7 us | 1.405 V |

At 5 MHz and fast_hot the new cascode's gate line is the largest bias source
of output noise: its sink 11.1%, the NMOS reference that mirrors into that
sink 10.2% and its 50 kohm source resistor 3.2%, because the line has only a
20 um cmim against VDD and the LV load sits near the edge of saturation under
it. The phase margin lost at slow_cold follows from the nine followers'
capacitance on B.

A servo hold built on that branch recovered from both bursts in 1.45 to
2.5 us over the corners (see "Overload recovery"). Merged with the branch
above, the nodeset transient stopped on "timestep too small" in Q1 at the
range change, and passed only when the change was moved by 1 us, so that
merge was not run further.

## What is left

The load's HV cascode needs a gate line filtered as heavily as vpl (two
80 um cmim against VDD and a filter resistor) before it can be kept, and the
followers' capacitance on B must be compensated in the Miller network. The
vce bench of the landed design still plays the tones, the PD pulse and the
power cycle only, so the 1 Vpp burst and the 1 us ramp remain in
`signoff/pending` under overload_vce_burst.
