# Longer channels against flicker at 2 MHz

Running the fold source, the stage 1 load and the IREF mirrors 1 um long at
the W/L they had at 0.5 um keeps each current and gate-source voltage and
cuts their flicker noise to about a quarter. It was tried and not kept,
because it broke the startup_pd row at slow_cold (12.48 us against 10 us,
startup bench, 8.85 us at 0.5 um), and the amplifier keeps its 0.5 um
channels. The noise bench gave these 50 ohm figures (extracted core with the
other blocks' schematics):

| channel length | 2 MHz, tt | 2 MHz, slow_cold | 2 MHz, fast_hot | 5 MHz, tt | 5 MHz, fast_hot |
|---|---|---|---|---|---|
| 0.5 um | 4.72 dB | 4.22 dB | 5.38 dB | 3.80 dB | 4.27 dB |
| 1 um | 4.46 dB | 4.02 dB | 5.02 dB | 3.71 dB | 4.15 dB |

The fold source's gate puts four times its former capacitance on the servo's
integrator node, so the servo is slower and startup_pd rises from 8.19 to 9.27 us at tt and
from 8.85 to 12.48 us at slow_cold (startup bench). The rows of the thd, vce, loop and power benches
still hold at the corners run (thd at slow_cold and fast_hot, vce at
slow_cold, the others at tt), apart from those already open. Overload
recovery at tt (overload bench) is slower, 6.3 us against 5.35 us at 0.5 um.
It stays at 6.3 us with the fold source at 0.75 um or at half its W, so it
most likely comes from the longer stage 1 load and mirrors rather than the
servo's node. The worst LV drain-source voltage at slow_cold is the stage 1
load's 1.30 V (1.28 V at 0.5 um), 2 us after the release that follows the
power cycle in the vce bench.

## Why 2 MHz at fast_hot is still missed

At fast_hot the servo pair and its sinks make 15% of the output noise at 2
MHz, through the fold source's transconductance. Among the fold source, the
stage 1 load and the mirrors, only a lower fold transconductance (more
degeneration or a narrower device) reduces that share, and it costs
linearity and start-up:

| change on top of the 1 um channels | 2 MHz, fast_hot | thd_r200, fast_hot | startup_pd, tt |
|---|---|---|---|
| none | 5.02 dB | -43.6 dBc | 9.27 us |
| fold source at half its W (460 um, 1 um) | 4.81 dB | -40.9 dBc | 9.63 us |
| degeneration 0.25 V | 4.83 dB | not run | 10.03 us |
| degeneration 0.25 V, load gate filter resistor doubled | 4.74 dB | -42.4 dBc | 13.5 us |
| degeneration 0.36 V, load gate filter resistor doubled | 4.37 dB | -38.4 dBc | not run |

The narrower fold source has a larger overdrive and leaves the servo
preset's replica at a different current density. The degeneration lowers the
fold source's drain-source voltage, because F is held 0.6 V below VDD, and
at 0.36 V the source has 0.24 V left at slow_cold. The start-up slows
because the servo preset's replica still carries 0.2 V of degeneration, so
vpf starts off its working level, and a slower load gate line slows the ramp
as well (startup_ramp 13.0 us against 6.4 us). Meeting 4.5 dB at fast_hot
therefore needs a lower input-referred noise of the servo pair, or more
headroom for the fold source together with a matching preset.

## Earlier trial with twice the channel length

An earlier trial doubled the channels and also made Re 15% longer. It saw
the least Vce during the tones fall to 0.017 V on Q1 at slow_cold with the
stage 1 load at 1.87 V. With W/L kept and Re unchanged, the vce bench at
slow_cold gives 0.447 V (0.459 V at 0.5 um) and the stage 1 load has 0.88 to
1.09 V during the tones, so the longer channels alone do not cause it. The
longer Re raises the emitters against the collector level set by the Q1
cascode gate, so the collapse most likely comes from Re. That was not rerun.
