# KOTAR

KOTAR is the receive amplifier of a wearable ultrasound patch chip on IHP SG13G2. It is a dual-loop, resistive indirect-feedback power-to-current amplifier built around npn13G2: current feedback through R1 and R2 and series feedback through Rf set the input impedance, and a copied output stage drives a current of one ninth of the current in Rf into a 1 kohm, 2 pF load. The gain from the input pad to the load is 20 dB. A range pin changes only the R1/R2 ratio, for a 50 ohm match (cable-fed transducer) or a 200 ohm match (transducer on the patch). Bias from a 50 uA reference, a servo on the output stage's current and a power-down pin are part of the IP.

```
 IN ─1nH─ X ──┬── Q1 (5 x Nx=10) ── M2 ── C2 ── stage 2, Cc + Rz ── B ──┬── Q3A x4 ─ casc ─ F ── M4 fold ─┐
              │   │E                                                   ├── Q3B x4 ─ casc ─ sense ─ servo │
              │   Rf 11.1 ohm ── VSS                                   └── Q5  x1 ─ casc ─ OUT ─ load    │
              │                     every unit has its own 1.67 kohm Re to E                            │
              ├── 50 ohm + 5.4 pF to VSS                                                                │
              ├── 16.2 pF, switched to VSS in the 50 ohm range                                          │
              └── R2b ──┬── R2a ── D ─────────────────────────────────────────────────────────────────┘
                 MR ────┘ (RANGE=0)     D ── R1 ── VSS
```

## Results

Figures from `.ci/run` on a clean clone on 25 December 2026 (12.6 minutes on 8 cores, 67 CPU-minutes), which runs `signoff run` on `signoff/kotar_core.toml` and `signoff/kotar.toml`. Every bench simulates the core (Q1, its cascode, Rf, R1, R2a, R2b, MR, the termination and the switched capacitor) from its drawn and extracted layout, with capacitance from the extraction, and the other four blocks from their schematics. signoff's own table calls these "on the schematic", because four of the five blocks are schematics. The model row compares the Python model with the transistors at each corner, and the datasheet (`doc/datasheet.md`) gives the model's own figures beside them. The S11 and gain rows are the worst and the range over 20 mismatch samples at each corner.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| S11, 50 / 200 ohm range, 1 to 40 MHz, 20 mismatch samples | at most -10 dB | -18.8 / -17.6 | -16.5 / -15.6 | -18.6 / -18.0 | met, 5.6 dB to spare |
| S11, 50 ohm range, drawn core alone in its own configuration | at most -10 dB | -18.8 | -16.5 | -18.6 | met |
| gain at 5 MHz, both ranges, 20 mismatch samples | 18.5 to 21.5 dB | 19.82 to 20.03 | 19.11 to 19.32 | 20.60 to 20.80 | met, 0.6 dB to spare |
| -3 dB bandwidth, 50 / 200 ohm range | at least 45 MHz | 86.1 / 85.5 | 334 / 315 | 65.4 / 65.5 | met, 20.4 MHz to spare |
| noise figure at 5 MHz, 50 ohm | at most 4 dB (stretch 3) | 3.80 | 3.42 | 4.27 | missed at fast_hot, pending |
| noise figure at 5 MHz, 200 ohm | at most 2.5 dB | 1.46 | 1.29 | 1.69 | met, 0.81 dB to spare |
| THD at 500 mVpp, 50 ohm range | at most -40 dBc | -47.6 | -47.7 | -44.4 | met, 4.4 dB to spare |
| THD at 500 mVpp, 200 ohm range | at most -40 dBc | -46.6 | -45.8 | -43.5 | met, 3.5 dB to spare |
| phase margin, signal loop, 50 ohm range, worst of five source cases | at least 45 deg | 65.7 | 50.8 | 65.3 | met, 5.8 deg to spare |
| phase margin, signal loop, 200 ohm range, worst of three source cases | at least 45 deg | 76.4 | 57.4 | 54.2 | met, 9.2 deg to spare |
| phase margin, bias loop | at least 45 deg | 89.2 | 88.9 | 89.6 | met |
| settling after the 10 us supply ramp, transducer model at IN | at most 20 us | 3.8 | 4.1 | 3.4 | met |
| settling after PD release, transducer model at IN (also after a ramp with PD high) | at most 10 us | 6.0 | 7.2 | 5.1 | met, 2.8 us to spare |
| largest Vce of any npn13G2 | at most 1.5 V | 1.44 | 1.46 | 1.41 | met, 0.04 V to spare |
| power at typical | at most 20 mW | 19.36 | | | met |
| echo gain, cable-fed / direct transducer | 18.5 to 21.5 dB | 19.94 / 19.94 | 19.23 / 19.23 | 20.72 / 20.72 | met |
| range settling (stretch) | at most 200 ns | 86 | 85 | 86 | met |
| model against transistors, gain at 5 MHz, both ranges | at most 0.5 dB | 0.006 | 0.007 | 0.005 | met |
| least Vce while the 500 mVpp tones play (project row) | at least 0.4 V | 0.49 | 0.44 | 0.50 | met |
| largest Vce at slow_cold with VDD at 2.625 V (project row) | at most 1.5 V | | 1.492 | | met |
| largest drain-source / gate-source / gate-drain voltage of any LV device (project rows) | at most 1.32 V | 1.18 / 1.11 / 1.12 | 1.30 / 1.19 / 1.20 | 1.31 / 1.02 / 1.03 | met |
| overload recovery at 0.3 and 1 Vpp on the pad, level within 1% and gain within 0.1 dB (project row) | at most 5 us | 5.35 | 5.75 | 6.4 | missed, pending |
| overload recovery, the same figure (project row) | at most 2 us | 5.35 | 5.75 | 6.4 | missed, pending |
| residual on the load after the overload (project row) | at most 1 mVpp | 0.13 | 0.27 | 0.22 | met |
| least distance of T from -180 deg below the crossover, 50 / 200 ohm (project rows) | at least 30 deg | 0.34 / 0.015 | 0.29 / 0.17 | 0.46 / 0.035 | missed, pending |
| noise figure at 2 MHz, 50 ohm (project row) | at most 4.5 dB | 4.72 | 4.22 | 5.38 | missed at tt and fast_hot, pending |
| noise figure at 2 MHz, 200 ohm (project row) | at most 2.5 dB | 1.87 | 1.63 | 2.22 | met, 0.28 dB to spare |
| settling after every PD release, transducer model at IN (project row) | at most 5 us | 6.0 | 7.2 | 5.1 | missed, pending |
| largest load voltage through PD entry and release (project row) | at most 0.7 V | 0.48 | 0.699 | 0.35 | met, 1 mV to spare |
| supply current with PD high (project row) | at most 300 uA | 248 | 248 | 252 | met |
| level shifter: MR gate after RANGE (project row) | at most 20 ns | 1.97 | 2.09 | 1.97 | met |
| LU.b and wide-metal spacing violations in the drawn core (project rows) | 0 | 0 / 0 | | | met |

The drawn core passes the kit's DRC deck and matches its schematic in LVS (`signoff/kotar_core.toml`). The vce bench plays the 10 us ramp, a PD pulse, the tones in both ranges and a power cycle with PD high. It does not yet play an overload burst or the 1 us ramp, which are listed in `signoff/pending` (overload_vce_burst). Both burst levels and the 1 us ramp break the ratings, so no overload level at the pad and no supply that rises in less than 10 us is yet within them. Compared with the run before, the power-down release now waits for the loop's start, which moved the settling after a release from 7.7 to 8.7 us to 5.1 to 7.2 us and the load's peak at the PD entry from 0.83 V to 0.70 V. Every other row moved by less than its margin.

The echo through both transducer models at typical, with the extracted core (`make plots`): the load is a copy of the pad burst scaled by 9.94 and delayed 2.2 ns, with a fit residual of 0.19%, no clipping and no ringing after the burst. The datasheet, `doc/datasheet.md`, gives the electrical characteristics, the curves and how to use KOTAR.

![Echo at typical](doc/plots/main_tt.png)

The curves below are from transistor simulation at typical with the extracted core, drawn by `make datasheet-plots` outside CI (13 minutes on 3 cores). The distortion sweep is from 24 December 2026, before the power-down release was reworked, which does not act on a steady tone; the start-up and overload curves were drawn again on 25 December 2026.

The distortion at 5 MHz stays below -54 dBc up to 400 mVpp on the load and is -47.5 dBc in the 50 ohm range and -46.5 dBc in the 200 ohm range at 500 mVpp. Above 500 mVpp it rises steeply and reaches -40 dBc at 545 and 537 mVpp, so the row holds with less than 1 dB of level to spare. The load voltage cannot fall below zero, which is 0.33 V under its idle level, so 800 mVpp cannot be reached: the largest drive of the sweep gives 700 to 715 mVpp at -11 to -9 dBc.

![THD against output level at typical](doc/plots/thd_level_tt.png)

After the 10 us supply ramp with PD low, the supply current and OUT settle in 3.8 us at typical (within 1% of the final current and 5 mV of the final OUT), and after a 1 us ramp in 7.8 us (CI run). With PD high the amplifier draws 248 uA. After a release both settle in 5.5 us, and in 6.0 us when PD was held high through the ramp, which misses the project's 5 us wake row. The load stays below 0.48 V through the PD entry and the release.

![Start-up and PD release at typical](doc/plots/startup_tt.png)

The overload bench plays a 2 us burst that puts about 0.3 Vpp on the pad, and one that puts 1 Vpp, through each transducer. At typical (CI run) the load's 1 us mean is back within 1% of its idle level (327 mV) 5.35 and 5.3 us after the 0.3 Vpp burst (50 and 200 ohm range), and the pilot's gain is back within 0.1 dB 5.25 and 5.3 us after the 1 Vpp burst. Both are set by the servo, whose integrator the burst upsets, and keep the recovery rows open. The plot shows the 1 Vpp burst.

![Overload recovery at typical](doc/plots/overload_tt.png)

The shortest bench of each block was also run at the crossings of the specification's ranges, outside CI (`make crossings` on 25 December 2026, extracted core with the other blocks' schematics, results in `doc/crossings.rst`). Every row of the specification that those benches measure holds there; the noise figure and the power were not run at the crossings. The settling after a PD release is 2.7 to 7.3 us (7.3 us with ff devices and passives at wcs), so the project's 5 us wake row is missed at three crossings as at the corners, and the signal loop's low-band rows are missed everywhere.

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. Today the run ends `SIGNOFF OPEN`: every item that fails, and every part not built yet, is in `signoff/pending` with its best figure and the reason, and CI prints that list.

## Getting started

You need the machine's `signoff` command, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do all the set-up and the work:

| command | what it does |
|---|---|
| `make main` | installs the Python packages, draws the core, runs the echo through both transducer models at typical and prints the echo gains |
| `make test` | installs the Python packages, runs the unit tests, draws the core, then runs `signoff run` whole on `signoff/kotar_core.toml` and `signoff/kotar.toml`, and prints `signoff/pending` |

`.ci/run` installs what is missing, calls `make test` and prints the wall and CPU time.

`signoff` is the project's sign-off tool: it supplies the kit's models, the corners and the mismatch seeds, runs the kit's DRC and LVS on the drawn core, extracts it, runs every bench, and holds each figure to the locked limits in `signoff/kotar.limits.toml` and `signoff/kotar_core.limits.toml` and to the project's own rows. While you work, run one bench at one corner with `signoff sim signoff/kotar.toml BENCH --corner tt`.

Other targets:

| command | what it does |
|---|---|
| `make layout` | draws the core into `build/gds/kotar_core.gds` (never committed) |
| `make nodeset` | rewrites the AC benches' operating-point seeds, `benches/nodeset.inc`, from a typical transient on the extracted core; run it after every change to a cell or to the layout |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges (outside CI, about 20 minutes on 4 cores); the results are in `doc/crossings.rst` |
| `make plots` | redraws the echo plot and the picture of the core's layout |
| `make datasheet-plots` | runs the distortion sweep, the start-up and the overload benches at typical with the extracted core and redraws the three curves in `doc/plots` (outside CI) |
| `make curves` | runs the model and noise benches at typical with the extracted core and redraws the model's gain, S11, noise figure and noise shares against the transistors' own points in `doc/plots` (outside CI, about 16 s) |
| `make tables` | regenerates the npn13G2 fT and base-resistance table |
| `make iref` | runs the reference current bench at 45, 50 and 55 uA at each corner and prints the gain, the IREF pin voltage and the supply current (outside CI) |

## Pins

| pin | level | function |
|---|---|---|
| VDD | 2.375 to 2.625 V | analog supply |
| VSS | 0 V | ground, and the return of Rf |
| DVDD | 1.08 to 1.32 V | level of RANGE and PD |
| IN | about 0.84 V DC | input pad, AC coupled by the source |
| OUT | about VDD - 0.33 V DC | current output into the load, which returns to VDD |
| IREF | about 1.4 V | 50 uA reference current drawn out of the pin |
| RANGE | DVDD logic | 0: 50 ohm match, 1: 200 ohm match |
| PD | DVDD logic | 1: power-down |

## Design

The leaf cells are hand-written SPICE in `cells/`, one block a file, except the 45 unit lines of the divider in `kotar_core`, which `tools/divider_netlist.py` types out (its `--check` confirms the file holds them). `cells/kotar.sp` wires them with estimated loads for the runs between blocks and is included by the benches, never listed to signoff. The core is also drawn (see Layout), and the benches simulate its extracted netlist in place of its schematic.

| cell | contains |
|---|---|
| kotar_core | Q1 (five npn13G2 Nx=10), its HV cascode, Rf, R1, R2a, R2b, the range switch MR, the input termination, the 16.2 pF capacitor switched in the 50 ohm range |
| kotar_gain | stage 1 load, stage 2, the Miller capacitor and its zero resistor |
| kotar_output | eight feedback units and the copy unit with their Re and LV cascodes, the cascode gate lines, the fold source and M4 |
| kotar_bias | IREF mirrors, the cascode gate replica, the servo and its power-down preset, the output trickle, decoupling |
| kotar_ctrl | DVDD to VDD level shifters for RANGE and PD, all thick oxide |

The sizes are read from `doc/tables/npn13g2_ft_rb.csv`, which `make tables` regenerates with `tools/device_table.py`. Q1 runs at 2.9 mA in five devices, the units at 4.8 mA/um2 (fT 194 GHz).

Q1's current is set by its mirrored load. The servo compares the Q3B current, seen across 100 ohm, with 50 uA in 2.4 kohm and steers the fold source, so the output current does not depend on R1 or on X. Its crossover is near 90 kHz. F, the fold node, sits about 0.6 V below VDD, so the fold source MF keeps at least 0.3 V and M4 stays saturated at D's peak in the 200 ohm range.

The output units' cascodes are 80 um LV NMOS. Their gates come from a replica of E + I Re + Vbe + Vgs, through two gate lines (one for Q3A, one for Q3B and Q5) that follow the units' emitters by 15% and 20% at signal frequencies, so that every unit keeps at least 0.45 V of Vce at the 500 mVpp current peak and at most 1.48 V anywhere. In the 50 ohm range a 16.2 pF capacitor at X, switched by an HV NMOS driven like MR, keeps the signal loop's margin above 50 degrees with IN open and with the cable-fed transducer.

In power-down X discharges, the servo's integrator is held at the level of a fold source replica, the output units trickle at 10 uA under cascode gates held 0.28 V low, and the supply current is about 0.25 mA. On entry a PMOS pulls B to the trickle level before c2's step reaches it through the Miller capacitor, so the load stays inside its signal range. After a release nothing waits on a fixed delay. The cascode gates stay low, the servo's reference is cut and its integrator stays preset until a detector sees c2 leave VDD, which marks the loop's start, and the stage 1 load's gate line is tied to the IREF diode until about 0.5 us later (note "Power-down entry and wake-up").

KOTAR has no clocked logic. RANGE and PD are static levels that `kotar_ctrl` shifts from DVDD to VDD with inverters, so the specification's logic checks (a self-checking bench around a model, a reset test in Icarus, the kit's OpenROAD flow) have nothing to judge, and no logic fault is planted. The level shifters are simulated as transistors in every bench and checked by the ctrl bench.

The design failures met on the way, with their causes and fixes, are in `doc/notes/`. The plan's review and how each finding is covered are in `doc/design_review.rst`.

## Benches

Every bench is a plain ngspice deck in `benches/`. Each places a 1 nH bond wire and the kit's pad (with an estimated 100 fF) at every pin (`benches/fixture.inc`), a noiseless 1 kohm, 2 pF load, and the 50 uA reference. The transducers are Butterworth-Van Dyke models resonant at 5 MHz, the 50 ohm one behind 1 m of cable (`benches/transducer.inc`). Transient benches start from zero with a 10 us supply ramp. AC benches seed every node from `benches/nodeset.inc` and write a figure only when the operating point is alive (Q1's load drop and X's level inside their windows).

| bench | what it measures |
|---|---|
| main | 5 MHz echo burst through each transducer, gain from pad to load, fit residual |
| gain | AC gain at 5 MHz and -3 dB bandwidth in both ranges, over mismatch |
| s11 | worst S11 from 1 to 40 MHz in both ranges |
| noise | noise figure against a 290 K source at 1, 2, 5, 10, 20 and 40 MHz in both ranges, with each device's share of the output noise in the log |
| thd | THD at 500 mVpp on the load, with D's swing, M4's least current and the least MF, M4 and Q3A voltages in the log |
| loop | return ratio at B (Tian's probe) from 100 Hz for the reference resistor, IN open and each transducer with 0.5, 1.0 and 1.5 m of cable, and at the servo output; the phase margin at the crossover and the least distance of the phase from -180 degrees below it wherever the magnitude is above 1 (pm_low_band) |
| startup | settling after supply ramps of 1, 10 and 100 us and after every PD release, also after a ramp with PD high; current with PD high; the largest voltage across the load through PD entry and release |
| vce | largest Vce of every npn13G2 over the 10 us ramp, a PD pulse, full swing in both ranges (tones sized at each corner) and a power cycle with PD high; least Vce while the tones play; largest drain-source, gate-source and gate-drain voltage of every LV device |
| power | idle power from VDD and DVDD, including the load current |
| settle | output amplitude settling after RANGE toggles during a tone, also after a power-down in the 200 ohm range |
| ctrl | level shifter delays, static current and output levels |
| overload | recovery after a 2 us, 5 MHz burst through each transducer at two levels, about 0.3 Vpp and 1 Vpp on the pad (sized at each corner), and the residual on the load after it |
| model | the Python model from block simulations at the corner, against the transistors' own gain, S11 and noise figure (see The model) |

`benches/datasheet.toml` adds the benches of the datasheet curves. Its thd_sweep bench plays the thd bench's tone (`benches/thd_tone.inc`) at the load swing set by `load_vpp` and prints the swing and THD in both ranges. The startup and overload decks are listed there again under names that no row reads, so a missed row does not stop the plots.

The project's own rows beside the specification's: the least Vce during the tones (at least 0.4 V), the largest Vce at slow_cold with VDD at 2.625 V, every LV device's voltages (at most 1.32 V, the 1.2 V thin oxide of the SG13G2 Process Specification, section 1, plus the 10% that DVDD's range allows), the overload recovery at both levels (at most 5 us, so the blind zone after the transmit pulse stays under 4 mm of tissue, and at most 2 us for a recovery set by the signal loop) and the quiet after it (at most 1 mVpp), the signal loop's least distance from -180 degrees below its crossover (at least 30 degrees, so the loop is stable unconditionally), the noise figure at 2 MHz (at most 4.5 dB and 2.5 dB), the settling after every PD release (at most 5 us), the load's peak through PD entry and release (at most 0.7 V, the top of its signal range), the level shifters and the PD current.

The measurement code in `kotar/` (THD, noise figure and noise shares, return ratio and phase margin, settling, Vce and device voltages, echo gain, AC gain and bandwidth, overload recovery) has its own tests in `tests/`.

## Layout

The core is drawn by `layout/kotar_core.py`, a gdstk script that places the kit's devices and wires them. Each device comes from the kit's KLayout PCell, drawn one at a time through KLayout's Python module by `layout/pcell.py` and cached in `build/gds/pcells/`. `make layout` writes `build/gds/kotar_core.gds`. The core is 134 by 211 um (28,257 um2).

![Layout of the core](doc/plots/kotar_core_layout.png)

From the bottom up:

| row | contents |
|---|---|
| VSS bus | Metal1 to Metal4 over a substrate-tie strip, with the VSS pin at its centre |
| Rf | four 10 x 1.44 um rppd units, placed symmetrically under the centre of the E strap, which carries the E pin |
| Q1 | five npn13G2 Nx=10 in one row, bases on a Metal1 strap below, emitters down to the E strap, collectors on the C1 strap above |
| cascode | M2, 20 fingers, source on the C1 strap, gate bar above |
| divider | R1, R2a and R2b as 45 rppd units of 2 x 0.615 um (114.7 ohm), interdigitated in one row with a dummy at each end |
| switches | MR from M to X and the capacitor switch, with a substrate-tie strip above |
| termination and bleed | the 51 ohm rppd and the 100 kohm rhigh |
| capacitors | four 60 x 60 um cmim, the termination capacitor and the three switched ones |

The divider takes R1 as six units, R2a as five and R2b as 34, so both ratios that set the input match are ratios of whole units. The R1 and R2a units are spread symmetrically about the centre of the row, so the three resistors share one centroid and track over a gradient and the etch. Every link between two units, adjacent or not, runs through the same 40-cut Via1 field at each end onto a Metal2 to Metal4 track, so the wiring scales every unit alike, and every link carries the schematic's net name (r1_1 to r2b_33), so the extracted netlist names them as the schematic does. Substrate ties lie within 20 um of every N+ area.

The extraction carries capacitance only, so the wiring's resistance is not simulated. It is computed from the drawn shapes by `python3 layout/kotar_core.py --wiring`: Rf's wiring is 0.052 ohm (0.47% of Rf) typical and 0.074 ohm (0.67%) as a bound, every Q1 base is within 0.37 ohm of X, and both divider ratios hold within 0.2%. The figures, the currents and their densities are in "Wiring of the drawn input core" under doc/notes, and `tests/test_core_wiring.py` checks the cut counts that they assume.

`signoff/kotar_core.toml` runs the kit's DRC deck and LVS on the drawn core, its S11 in the 50 ohm range with the extracted core and the other blocks' schematics, and the project's own layout rules. A planted fault (`tests/faults/rf_e_vias_missing.patch`) draws Rf's E heads without Via1, and LVS must refuse it. The core's AC seeds in `benches/nodeset.inc` carry the extraction's net names, so `make nodeset` must follow every change to the layout.

## The model

`kotar/model.py` is a small-signal model of the amplifier in the notation of the architecture, after the analysis of the RPIA paper (section III, equations (1) and (2), and section IV). Every function takes the parameters of one range and a frequency, so it can be plotted over any band that its sampled responses cover (0.5 to 500 MHz from the bench).

| function | gives |
|---|---|
| `gain(p, f)` | load voltage over pad voltage, i_out = alpha v_X n / ((1 + n) Rf) times the loop factor, into the load with its bond wire and OUT's capacitance |
| `zin(p, f)`, `s11(p, f)`, `worst_s11_db(p)` | input impedance at the pin and S11 against the range's resistor, from R1, R2 (R2a, then R2b with MR across it), the fold (f, k), the servo, T(f), the termination, the 16.2 pF range capacitor and the shunts at X, D and m |
| `noise_terms(p, f)`, `noise_figure_db(p, f)` | F - 1 of each source against a 290 K source: Rf, Q1's base resistance and shot noise, the copy unit, the feedback units, the fold source, R1 and R2, the stage 1 load, the termination |

The loop factor is T / (1 + T) corrected for Q1's own path: with the loop broken at B, Q1 follows X into Rf, and its emitter current is taken from the units. No parameter is typed in. The bench `model` (`python3 -m kotar.model_bench`) runs these simulations at the corner, in this order, and prints every parameter in its log with the one it came from:

| simulation | gives |
|---|---|
| whole amplifier, operating point in each range | Q1's gm, Ic, Ib, rb and capacitances, re from its model card, the units' and copy's currents, Re and rb, n from Q5's current and Rf's, f from the folded units' share |
| whole amplifier, AC and `.noise` from 0.5 to 500 MHz | the transistor gain, S11 and noise figure, and the servo's output over X |
| whole amplifier, Tian's probe at B with X held by 10 uF | T(f) |
| each group of the extracted core alone (Rf, R1, R2a, R2b, MR, termination, range capacitor, range switch), both ends held at the operating point and driven in turn | resistances, MR's on-resistance, node m's capacitance, the termination and the switched capacitor |
| output stage alone, every pin held at the operating point | k(f) and alpha(f), its admittance at E, D and OUT, and the fold source's current per volt on its gate |
| stage 1 load and fold source alone, `.noise` | their drain current noise |

The bond wires, pad capacitances and load are read from `benches/fixture.inc`, and the estimated wiring from `cells/kotar.sp`. The bench exits with status 1 and prints no figure when a simulation fails, an operating point is not alive, or a file is missing or garbled. It takes about 7 s at one corner.

`kotar.model_bench.rebuild(folder)` builds the parameters of both ranges again from a finished run folder of the bench, without simulating.

| figure | meaning |
|---|---|
| gain_error_db | largest difference of the model's gain at 5 MHz from the transistors', both ranges (row model_gain, at most 0.5 dB) |
| model_gain_r50_db, model_gain_r200_db | the model's gain at 5 MHz |
| model_s11_max_r50_db, model_s11_max_r200_db | the model's worst S11 from 1 to 40 MHz, both ends included |
| model_nf_r50_db, model_nf_r200_db | the model's noise figure at 5 MHz |
| transistor_gain_r50_db to transistor_nf_r200_db | the same figures from the bench's own transistor runs |

From the model bench in the CI run of 25 December 2026, with the extracted core in place, 50 / 200 ohm range:

| corner | gain error, dB | gain, model / transistors, dB | worst S11, model / transistors, dB | NF, model / transistors, dB |
|---|---|---|---|---|
| tt | 0.006 | 19.95 / 19.96 | -19.4 / -19.2, -17.7 / -18.0 | 3.47 / 3.80, 1.31 / 1.46 |
| slow_cold | 0.007 | 19.24 / 19.25 | -16.9 / -16.9, -16.1 / -15.9 | 3.06 / 3.42, 1.14 / 1.29 |
| fast_hot | 0.005 | 20.73 / 20.73 | -19.2 / -18.8, -17.4 / -18.2 | 3.92 / 4.27, 1.53 / 1.69 |

The model's F - 1 is about 13% below the transistors'. It leaves out the bias block (mostly the servo, about 6% of F - 1 at typical), Q1's parasitic base resistance and the flicker noise of the emitter resistors. Its worst S11 is within 0.8 dB of the transistors', up to 0.4 dB better in the 50 ohm range and up to 0.8 dB worse in the 200 ohm range, where the match depends most on the divider's parasitics near 40 MHz.

`make curves` draws the model's gain, S11 and noise figure from 0.5 to 100 MHz in both ranges, with the transistors' own gain and S11 at 1, 5, 20, 40 and 100 MHz and noise figure at 1, 5 and 20 MHz as markers (`doc/plots/model_gain_tt.png`, `model_s11_tt.png` and `model_nf_tt.png`), and the model's noise shares at 5 MHz beside the noise bench's device shares (`model_noise_shares_tt.png`). In its run of 24 December 2026 at tt with the extracted core, the largest differences at the check points are 0.21 dB of gain and 2.1 dB of S11 (200 ohm range), both at 100 MHz, and 3.4 dB of noise figure at 1 MHz in the 50 ohm range. The noise bench's deck run by hand at 1 MHz gives the bias block 62% of the output noise there (the servo alone 49%), and the model leaves that block out.

## Layout rules

`layout/rules.py` measures two of the kit's rules on a drawn GDS and prints each as a count of violations for the sign-off. The cell is flattened first, so the kit's PCells inside it are checked with it. Without `--cell`, the file's only top cell is checked.

```
python3 layout/rules.py build/gds/kotar_core.gds --cell kotar_core
```

| figure | counts |
|---|---|
| lu_b_violations | N+ areas in PWell with any part farther than 20 um from every substrate tie |
| wide_metal_metal1_violations to wide_metal_topmetal2_violations | wide-metal spacing violations on one layer |
| wide_metal_violations | wide-metal spacing violations on all layers |

LU.b is taken from the SG13G2 Layout Rules, section 7.2.2. The layers are derived as the kit's KLayout deck derives them. PWell is the cell's extent less NWell and PWell:block, N+ active is Activ not covered by pSD or nSD:block, and a substrate tie is Activ under pSD in PWell. The distance is Euclidean. Note that the kit's deck flags only an N+ area with no part within reach of a tie, whereas this script flags one with any part out of reach, as the rule is written.

The wide-metal rules are read on the drawing layers only:

| rule | layer | line wider than | parallel run more than | least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1.0 um | 0.22 um |
| M1.f | Metal1 | 10.0 um | 10.0 um | 0.60 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1.0 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | 10.0 um | 10.0 um | 0.60 um |
| TM2.bR | TopMetal2, outside IND | 5.0 um | 50.0 um | 5.00 um |

A wide line is what survives when the layer is shrunk and regrown by half the width, and the run is the length over which the two facing edges overlap. Every violation is a merged marker area, so a gap between two wide lines counts once, and so does a gap that breaks both the .e and the .f rule. Wide lines are also checked against each other, because the kit's deck misses two wide lines side by side.

The script exits with status 1 and prints no figure when the file is missing or cannot be read, when it holds no top cell or not the one named, or when the cell has no Activ or no Metal1 shapes. Its tests, in `tests/test_rules.py`, build their GDS cases with `tests/cases/rules_cases.py` in pytest's temporary folder and run with `make unit`.
