# Output units saturated at their current peak

At 500 mVpp each output unit's current swings from 0.05 to 0.55 mA, so its
emitter moves by 0.9 V (0.94 V at slow_cold, where Re is 9% high). With the
first 10 um cascodes under a fixed gate, Vce of every Q3 and Q5 unit swung
from 0.23 to 1.34 V at tt and from 0.08 to 1.22 V at slow_cold, and
thd_r200 at slow_cold was -31 dBc. Three things added up:

- The window between 0.4 V at the peak and 1.5 V at the trough is 1.1 V
  wide. The emitter swing, the cascode's gate-source step (0.22 V for a
  10 um device) and its drain-induced shift (Q5's drain moves 0.5 V) filled
  more than that.
- The replica's Vbe falls by 0.13 V from slow_cold to fast_hot, so the
  middle of the window moved with the corner.
- The replica's current source had 0.3 V of headroom at slow_cold and lost
  a third of its current.

## What was changed

| change | effect |
|---|---|
| LV cascodes 80 um wide | gate-source step 0.1 V over the swing |
| cascode gate lines coupled to the units' emitters, about 20% for Q3B and Q5 and 15% for Q3A, through 0.22 and 0.18 pF | Vce swings less than the emitter; 30% on Q3B and Q5 (0.45 pF) left 44 degrees of signal-loop margin with the direct transducer at slow_cold |
| replica NMOS diode 2/0.5 um, 13 times the cascode density | its excess gate drive rises with temperature and cancels the Vbe drift |
| replica current from a weak-inversion PMOS mirror (256/4 um) fed by the preset sink | keeps 50 uA within 6% with 0.13 V of headroom at slow_cold |
| 1.7 um of rhigh in the switched part of the replica resistor | puts the tone windows within 0.06 V of each other over the corners |

The coupling lines have a corner near 0.6 MHz. Below it the gates follow
vgc, which is 0.12 us behind the replica, and in power-down both lines are
switched onto vgc.

## Results

From the vce bench on the schematic with the final cells, tones at about
500 mVpp (the bench's amplitudes are set at tt). The crossing at
slow_cold with VDD at 2.625 V is a project row:

| corner | least Vce in the tones | largest Vce | where |
|---|---|---|---|
| tt | 0.48 V (Q3A) | 1.45 V | Q5, release after the ramp with PD high |
| slow_cold | 0.46 V (Q3A) | 1.48 V | Q5, same release |
| fast_hot | 0.47 V (Q3A) | 1.41 V | Q3B, release after the PD pulse |
| slow_cold at 2.625 V | 0.50 V | 1.50 V (1.497) | Q5, same release |
| fast_hot at 2.375 V | 0.45 V | 1.40 V | Q3B, same release |

If you change Re, the copy ratio or the tone amplitude, check the least Vce
at slow_cold first: the Q3A window has about 0.06 V to spare there.
