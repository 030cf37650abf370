# Loop post passed a bench with a case missing

The loop post used to take the worst margin over whatever `loop_*.dat`
files it found. A source case whose operating point failed wrote no file,
so with `loop_r50_open.dat` deleted a 30 degree case became 55 degrees and
the row passed.

Fix: the post requires exactly these files and fails naming every missing
one:

| range | cases |
|---|---|
| 50 ohm | r50_ref, r50_open, r50_tx05, r50_tx10, r50_tx15 |
| 200 ohm | r200_ref, r200_open, r200_tx |
| bias loop | bias |

The bench writes no file for a case whose operating point is not alive, so
a dead case now fails the rows. The post prints each case's worst margin
(`pm_CASE_deg`), its highest crossover and |T| at 40 MHz beside the worst
of each range.

## Phase at the start of the sweep

The signal loop was first swept from 1 MHz, above the servo's crossover,
and the post unwrapped the phase from the lowest frequency, refusing a
start within 10 degrees of 180. From 100 Hz the servo makes T negative at
the lowest frequency (see the note on the signal loop below the servo), so
that rule refused every case.

Fix: the signal loop is swept from 100 Hz, and each crossing's margin is
180 degrees plus the phase of T wrapped into (-360, 0], which does not
depend on where the phase starts. The low band is judged on its own
figure, `pm_low_band_CASE_deg`, the least distance of the phase from
-180 degrees below the top crossover wherever |T| is above 1. The bias
loop, swept from 1 Hz, keeps the unwrapped reading.
