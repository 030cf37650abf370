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

The signal loop is swept from 1 MHz, above the servo's crossover. With IN
open or behind a transducer, X is driven only through R2, so a second pole
and the servo's path through X add to the dominant pole there. T then lags
by 138 to 163 degrees at 1 MHz (163 at fast_hot), with |T| near 50 to
70 dB. The post refused any phase below -135 degrees at the lowest
frequency as positive feedback.

Fix: a phase between -170 and +45 degrees at the lowest frequency is read
as negative feedback and unwrapped from there. Within 10 degrees of 180 it
cannot be told from positive feedback and is still refused. If a real case
ever lags by more than 170 degrees at 1 MHz, the sweep must start lower.
