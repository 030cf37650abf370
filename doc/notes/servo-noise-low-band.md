# Noise figure rises below 2 MHz

The servo's pair and the IREF mirrors drive the fold source's gate, and the
fold source's transconductance turns their noise into current at D, inside
the current feedback. Above the servo's crossover this noise falls as
1/f squared, so it sets the noise figure at the low end of the band. With
the servo steering the whole fold source and the servo's hold switches at
4 um, the noise bench gave these figures (extracted core with the other
blocks' schematics). With the 20 um hold switches the 50 ohm figures at tt
are 7.29, 4.72 and 3.80 dB.

| point | 50 ohm, tt | 50 ohm, slow_cold | 50 ohm, fast_hot | 200 ohm, tt | 200 ohm, fast_hot |
|---|---|---|---|---|---|
| 1 MHz | 7.16 dB | 6.43 dB | 8.19 dB | 3.12 dB | 3.78 dB |
| 2 MHz | 4.68 dB | 4.18 dB | 5.34 dB | 1.85 dB | 2.20 dB |
| 5 MHz | 3.80 dB | 3.42 dB | 4.26 dB | 1.46 dB | 1.69 dB |

At 1 MHz and tt the servo's PMOS pair was 33% of the output noise and its
NMOS sinks 12.5%. About 40% of each pair device's noise was flicker.

## Where the lever is

The servo's noise current charges the integrator, so the noise at D is the
pair's noise current times the fold transconductance over the integrator's
admittance. The bias loop's crossover is set by the same ratio times the
pair's transconductance. At a fixed crossover the noise at D is therefore
set by the pair's input-referred noise alone, and steering a fifth of the
fold does not lower it by itself. It does so only when the crossover falls
with it, and the crossover sets the wake-up after a power-down.

Trials at tt (noise, startup, overload and loop benches, extracted core with
the other blocks' schematics):

| design | bias loop crossover | NF 50 ohm at 2 MHz | NF 50 ohm at 1 MHz | startup_pd | overload recovery |
|---|---|---|---|---|---|
| servo on the whole fold source | 99.5 kHz | 4.68 dB | 7.16 dB | 8.66 us | 5.5 us |
| trim of a fifth, integrator kept | 20.7 kHz | 3.85 dB | 4.47 dB | 16.3 us | none within the record |
| trim, integrator cut to a fifth | 99.3 kHz | 4.47 dB | 6.79 dB | 9.69 us | not run |
| as above, pair 16 times the area | not run | 4.37 dB | 6.29 dB | 9.97 us | not run |
| as above, preset 30% low | 97.8 kHz | 4.37 dB | 6.29 dB | 8.92 us | 5.25 us |

The trim in these trials is a fixed source of 2.0 mA (196 um, 0.3 V of
degeneration), biased from the filtered load gate line, beside a trim of
0.5 mA (92 um, 0.2 V) on the servo's line. Between slow_cold and fast_hot at
2.375 and 2.625 V the trim carried 0.46 to 0.53 mA (operating point), well
inside its range. The last design also gave 4.90 dB at 2 MHz and 4.09 dB at
5 MHz at fast_hot (4.26 dB with the whole fold source), and THD of -44.6 and
-42.4 dBc at fast_hot and -47.1 and -44.6 dBc at slow_cold (50 and
200 ohm).

## Why it was not kept

With the integrator cut to a fifth, the servo's line swings five times as
far while the units start after a release. In the vce bench at slow_cold,
36 to 38 us into the record (just after the PD pulse), the trim's
gate-source voltage reached 1.51 V and the servo pair's output device saw
1.68 V from drain to source, against the 1.32 V that an LV device allows.
At tt the rows read 1.50 V (drain-source) and 1.33 V (gate-source). With the
whole fold source and its large integrator the largest LV drain-source
voltage is 1.16 V at tt (1.27 V at 2.625 V). The cells therefore still
steer the whole fold source.

A trim needs either a clamp that keeps the servo's line within about 1.2 V
of VDD, or the servo held while the units start. Meeting 4.5 dB at 2 MHz at
fast_hot also needs the pair's input-referred noise lowered by a further
2 dB at the same crossover, for example with a larger sense voltage.
