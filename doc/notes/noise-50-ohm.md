# Noise figure in the 50 ohm range misses 4 dB at fast_hot

The noise bench prints each device's share of the amplifier's own output
noise power (F - 1) in its log. At fast_hot in the 50 ohm range the largest
shares are:

| source | share of F - 1 |
|---|---|
| copy unit's emitter resistor (xre5) | about 31% |
| Rf (four units) | about 18% |
| Q1 | about 14% |
| fold source MF with its degeneration | about 11% |
| copy unit Q5 | about 4% |
| stage 1 load with its gate filter | about 7% |

The copy's share is set by the copy transconductance, which the gain fixes,
and by its emitter resistor, which the Vce window fixes: its noise current
is 4kT/Re at the output, referred to the input by the 20 dB gain. Re cannot
grow while the least Vce during the 500 mVpp tones stays at 0.4 V or more
and the largest Vce at 1.5 V or less, so about a third of F - 1 is fixed.

## Attempts

Each attempt was run on the schematic with the noise bench at tt and
fast_hot, and kept only where every other row still held.

| attempt | nf_r50 tt | nf_r50 fast_hot | power tt | outcome |
|---|---|---|---|---|
| starting point | 3.90 dB | 4.43 dB | 18.4 mW | |
| 1: 0.6 V of degeneration on the stage 1 load and every IREF mirror, gate filter capacitor doubled | 3.74 dB | 4.19 dB | 18.3 mW | rejected: at the release after a ramp with PD high the LV gates of the mirrors reach 1.5 to 1.6 V |
| 2: attempt 1 with a fifth Q1 and 15% more Q1 current | 3.67 dB | 4.12 dB | 19.2 mW | rejected for the same LV gate voltages |
| 3: attempt 2 with every unit's emitter resistor four times the area (less 1/f noise) | 3.67 dB | 4.11 dB | 19.2 mW | no gain |
| kept: a fifth Q1, 15% more Q1 current and the gate filter capacitor doubled, at 0.3 V of degeneration | 3.79 dB | 4.26 dB | 19.4 mW | |

On top of the kept cells, the fold source's degeneration raised by half
(xrf 4.2 um, with the preset replica scaled to match) gave 3.66 dB at tt and
4.10 dB at fast_hot, but it takes 0.08 V from MF's least source-drain voltage
(0.23 V at fast_hot), and thd_r200 at fast_hot fell from -43.4 to -41.1 dBc.
It still misses 4 dB, so it was not kept.

## What is left

The 4 dB row stays in `signoff/pending` with its best figure. Closing it
needs either a larger copy resistor, which needs a wider Vce window than
the 1.5 V limit leaves, or lower noise in the fold source at the same
headroom.
