# Model: input match, stage 1 load noise and the S11 band end

The first model took the fold gain k from the output stage alone, with vpf held, and the loop factor as T / (1 + T). Its gain was within 0.01 dB of the transistors at every corner, but its worst S11 at typical was -20.3 / -20.2 dB against -19.1 / -17.9 dB, and its noise figure 3.31 / 1.25 dB against 3.81 / 1.47 dB.

## Input impedance

The transistors' Zin carried an inductive part that the model lacked: +9.7 ohm at 0.5 MHz in the 50 ohm range, falling as 1/f, and a further lag of about 0.05 degree per MHz in the fold. Three causes were found by placing sense sources at the output stage's pins inside the whole amplifier.

| cause | fix |
|---|---|
| The servo reads Q3B's current and moves the fold source, which adds to the fold below a few MHz. The output stage alone holds vpf. | The fold source's current per volt on vpf, from the output stage alone, times vpf over X from the amplifier's AC run, is subtracted from the fold. |
| With the loop broken at B, Q1 follows X into Rf, and with the loop closed its emitter current is taken from the units. T / (1 + T) leaves this out, a direct term of -0.066 in the units' current. | E follows X by (T + d) / (1 + T), with d the follower's gain into Rf // the output stage's admittance at E, and the units carry that less Q1's emitter current. |
| In the 200 ohm range node m, between R2a and R2b, swings about 20 times X, so its 70 fF (MR's junctions and the wiring) matter near 40 MHz. The range switch, off, is a conductance with a capacitance, which a series RC fitted at 5 MHz does not follow. | Every group of the extracted core is measured as a two-port, R2 is modelled as R2a, node m and R2b with MR across it, and the range capacitor and its switch are measured apart. |

After the fixes the model's worst S11 at typical is -19.6 / -19.0 dB. The rest of the difference in the 200 ohm range grows above 20 MHz, 0.3 dB there and 1.1 dB at 40 MHz.

## Stage 1 load noise

The stage 1 load's drain current noise was referred to Q1's base by 1 / gm, which gave a fifth of the transistors' share. A current at Q1's collector must be carried by Q1, so it also leaves Q1's emitter into E, where the units make up for it. An AC current into C2 reaches the load 1.93 times as strongly as one into E, and (1 / gm + re + Rf) / Rf = 1.92. The term is now referred through 1 / gm + re + Rf. The units' own noise was divided by Re + rb + re + 1 / gm, but rb carries only the base current; the divisor is now Re + re + 1 / gm, which the output stage alone confirms (1771 ohm against 1768).

## S11 band end

The s11 bench's `meas ac ... max ... to=40meg` leaves out the 40 MHz point of its sweep, which is the worst point in both ranges. At typical it prints -19.54 / -18.42 dB, while S11 at 40 MHz is -19.11 / -17.87 dB. The model bench takes both band ends into its transistor figure, so at typical its transistor_s11_max figures are 0.43 and 0.55 dB worse than the s11 bench's. The s11 bench itself is unchanged.
