# Power-down entry and wake-up

The patch asserts PD between frames and releases it before each receive
window. On entry the amplifier must drop to its trickle without driving the
load out of its signal range (0.7 V), and after a release it must settle
within 5 us. The startup bench measures both: `wake_us` after every release,
`pd_load_peak_v` from the first PD edge to the end of each record.

## Release

Nothing in the release runs on a fixed delay. Every step waits for the loop
to start, which is seen at c2: it sits at VDD in power-down and while the
loop starts, and falls to about 1.3 V once Q1 carries the stage 1 load's
current.

| signal | in power-down | after the release |
|---|---|---|
| gre | pulled to VDD by pdbh | discharged by 400 uA once run is high, about 0.1 us |
| run | held low by pdh | high once c2 is about one PMOS threshold below VDD |
| ready | low | inverse of gre |
| plg, plgb, plgd | plg low | plg rises through a 20 um long PMOS, plgd follows about 0.5 us after ready |

While gre is high:

- the replica sits 0.28 V lower, so the cascode gates reach their working
  level only once the units carry current,
- the servo's 50 uA reference is cut and the preset holds vpf at the fold
  source replica, so the servo sees no error while the units are still at
  their trickle and does not wind up,
- the stage 1 load's gate line is tied to the IREF diode.

That tie stays closed until plgd, about 0.5 us after ready, because the
stage 1 load draws charge from vpl as it turns on. With the tie released at
ready, vpl was 12 mV low and recovered through its 140 kHz filter, which
held the load 10 mV off for 2 us.

M4's gate filter is not bypassed. A bypass lets D rise at once, X follows
through R2, and Q1 then pulls c2 to 1.40 V below VDD for about 50 ns, 1 us
after the release, beyond the stage 1 load's rating (lv_vds, slow_cold).

gre is set only by PD. A later overload that lifts c2 to VDD leaves it low,
so the servo and the cascode level keep their normal behaviour there. The
2.5 uA bleed stays as a fallback, and on a fast supply ramp gre still
follows VDD up on its capacitors, so the low level also covers the loop's
start after a ramp with PD low.

## Entry

At a PD edge the Q1 cascode is cut and c2 rises to VDD within a few ns. Once
M5 is off, that step couples through the Miller capacitor into B and drives
the units up, which kicked the load to 0.81 V. B is now pulled to the
trickle diode by a 20 um PMOS on pdbh beside the NMOS on pdh, and the
trickle node carries 10 pF, so B first falls towards the trickle level and
the rest of c2's step is shared with that capacitor. The PMOS is needed
because at slow_cold the NMOS has about 0.15 V of overdrive once the
trickle node has risen to 1.2 V. The switch gate's capacitors no longer
hang on pdh, so every pdh switch also closes within a few ns. gre is pulled
up by a 20 um PMOS, so the cascode gates reach their low level as the units
drop. With a 2 um pull-up Q3B1 reached 1.55 V Vce at the PD entry at
slow_cold.

## Results

Startup bench in the CI run of 25 December 2026, extracted core with the
other blocks' schematics:

| corner | wake_us | pd_load_peak_v | startup_pd_us | pd_idd_ua |
|---|---|---|---|---|
| tt | 6.01 | 0.482 | 6.01 | 248 |
| slow_cold | 7.24 | 0.699 | 7.24 | 248 |
| fast_hot | 5.14 | 0.355 | 5.14 | 252 |

Before this change the same bench gave 7.78 to 8.85 us and 0.808 to
0.826 V. The wake row stays open. The worst release is the one after a
ramp with PD held high. On a branch with the second 1 Vpp output stage,
where an HV cascode under the stage 1 load lets M4's gate filter be
bypassed, the same release gave 1.76 to 3.12 us and 0.40 to 0.53 V, and 3.67
us at the passives crossing (ss devices and slow npn with res and cap at
bcs, 27 C, 2.5 V). On the design as kept, `make crossings` gives 2.66 to 7.35 us
at the four crossings (2.66 us at that one), with the load below 0.60 V.

In the vce bench of the same CI run the largest Vce is 1.464 V at
slow_cold (Q5, after the release that follows the power cycle) and 1.492 V
with VDD at 2.625 V (Q3B1 at the PD entry). The stage 1 load reaches 1.295 V
drain-source at slow_cold after that release, against 1.32 V.

## Tried and not kept

Unless stated, figures are from a development deck that starts run 1 of
the startup bench from its operating point and pulses PD from 2 to 12 us, on
the branch of the second 1 Vpp output stage, extracted core with the other
blocks' schematics.

| change | result | cause |
|---|---|---|
| gre pulled up by pdbh, B clamp unchanged (2 um NMOS) | entry peak 0.732 V at tt | c2's step still reaches B through the Miller capacitor |
| the reference cut by a switch at the source of its mirror | idle load 0.306 V instead of 0.339 V at tt | the switch degenerates the mirror and moves the servo's setpoint; the switch sits at the drain instead |
| B clamp NMOS only, 40 um | entry peak 0.779 V at slow_cold | the NMOS has almost no overdrive with its source on the rising trickle node |
| gre discharged by 50 uA (100 uA) | wake 3.36 us (2.17 us) at tt, load down to 0.297 V | the reference switch opens gradually while the units already carry current, so the servo pushes vpf up against the preset |
| load line bypass released at ready (4 um PMOS) | wake 3.14 us at tt | vpl stays 10 mV low and recovers through its filter |
| servo output branches cut instead of the reference | wake 3.39 us at fast_hot (3.06 us with the reference cut) | the preset replica still drifts by 12 mV after the release, so the servo's error is not the cause |

The rows below are from `signoff sim signoff/kotar.toml vce startup --corner
slow_cold`, extracted core with the other blocks' schematics, each on the
design as kept with one change.

| change | result | cause |
|---|---|---|
| gre pulled up by a 2 um PMOS | Vce 1.549 V (1.573 V at 2.625 V) on Q3B1 at the PD entry | the cascode gates reach their low level about 0.3 us after the units drop |
| M4's gate filter bypassed until plgb (4 um NMOS) | wake 3.42 us, but the stage 1 load at 1.40 V drain-source 1 us after the release | D rises at once and Q1 dips c2 |
| the same with gre discharged by 100 or 200 uA | the load at 1.37 and 1.38 V | |
| the same with a 1 um bypass, 0.45 or 2 um long | the load at 1.40 and 1.38 V, wake 3.56 and 3.16 us | |
| the same without the load line tie | wake 5.72 us, the load at 1.40 V | the tie is not the cause |
| no M4 bypass, gre discharged by 200 uA | wake 6.98 us, pd_load_peak 0.704 V | |
| entry PMOS on B 6 um wide (40 um) | pd_load_peak 0.704 V (0.699 V) | the 20 um PMOS already takes what the PMOS can |

## What is left

Without the M4 bypass, D rises through M4's 170 kHz gate filter, which sets
the wake-up at about 7 us. A bypass needs c2 kept within the stage 1 load's
rating while Q1 starts, by the HV cascode under the load that the second
1 Vpp branch built (note "Output stage through a 1 Vpp burst and a fast
ramp"), whose gate line must first be quiet enough for the noise rows. The
preset replica also runs at a fixed 2.5 mA, while the servo's working point
varies with the corner (vpf 80 mV below the preset at slow_cold), and the
servo removes that error at its 90 kHz crossover after a release.
