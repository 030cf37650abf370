# Fold source left saturation at the top of F

The fold source MF idled at 0.40 V drain-source. F swung from 1.74 to
2.03 V with M4's gate-source voltage, and at the top MF's output
conductance rose from 0.1 to 2.2 mS. This put a -44.6 dBc second harmonic
on X, and thd_r200 was -39.6 dBc at tt and -35.7 dBc at fast_hot.

F has three users, and you must budget its level at slow_cold against all
of them:

- Q3A's cascodes, whose drains are F. F is lowest at Q3A's current peak,
  where M4 carries its least current.
- M4, which must stay saturated at D's peak in the 200 ohm range, where it
  carries about 2.3 mA and D reaches 1.5 V.
- MF, which must stay saturated with margin at F's top.

With the first devices no level of F served all three.

## What was changed

M4 is four times wider (1040 um), so F moves by 0.17 V over a cycle
instead of 0.3 V, and its diode on the M4 gate is 40 um to keep the same
density. MF is twice as wide (460 um), and the servo preset replica follows
it. F stays 0.6 V below VDD at tt (0.63 V at slow_cold, 0.56 V at
fast_hot). Q3A's cascode line follows its emitters by 15% only, so its
collectors do not rise into F at the current peak.

The wider devices add about 0.5 pF at F and 0.3 pF at D (typical operating
point, from the kit's models). The loop bench must be rerun with them.

## Results

From the thd bench on the schematic with the final cells at 500 mVpp, least
values over the last 10 periods:

| corner | thd_r50 | thd_r200 | MF drain-source | M4 drain-source (200 ohm) | Q3A Vce |
|---|---|---|---|---|---|
| tt | -47.5 dBc | -46.5 dBc | 0.33 V | 0.55 V | 0.51 V |
| slow_cold | -47.7 dBc | -45.8 dBc | 0.35 V | 0.27 V | 0.47 V |
| fast_hot | -44.3 dBc | -43.4 dBc | 0.30 V | 0.85 V | 0.52 V |

At slow_cold Q3A's cascodes keep 0.08 V drain-source at the peak, which is
the edge of saturation for an 80 um device at 0.55 mA. fast_hot has the
least THD margin, set by MF's second harmonic. A lower F at fast_hot would
help it, but a resistor-set level moves the wrong way with the corner.
