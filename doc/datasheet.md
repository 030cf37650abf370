# KOTAR datasheet

KOTAR is the receive amplifier of a wearable ultrasound patch chip on IHP SG13G2. It amplifies the echo from a piezoelectric transducer by 20 dB into the 1 kohm, 2 pF input of the next stage, with an input impedance that resistors alone set to 50 ohm (a transducer fed through a cable) or 200 ohm (a transducer on the patch). The match holds from 1 to 40 MHz. The gain at 40 MHz is 1.26 to 1.56 dB below its 5 MHz value over the corners in either range (1.49 dB at tt; gain bench without mismatch, `signoff sim signoff/kotar.toml gain --samples 0` at each corner, extracted core, 25 December 2026), and the -3 dB bandwidth is above 65 MHz.

## Design

KOTAR is a dual-loop, resistive indirect-feedback power-to-current amplifier built around npn13G2. The input device Q1 (five npn13G2 Nx=10 under an HV cascode) senses the pad voltage at X against its emitter E, and a Miller-compensated second stage drives the base line B of nine identical output units. Eight of them feed their emitter current back into Rf (11.1 ohm) at E, which is series feedback. Half of those eight are folded into D, where R1 (D to VSS) and R2 (D to X) return a set fraction of their current to the input, which is current feedback. The ninth unit is a copy that drives the load, so the load current is one ninth of the current in Rf.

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

With the copy ratio n = 1/8 and the folded fraction f = 1/2, the load current is i_out = v_X n / ((1 + n) Rf) and the input impedance is Zin = (R1 + R2)(1 + n) Rf / ((1 + n) Rf + f k R1), where k (about 0.95) is the fold's current gain. RANGE changes only R2: MR shorts R2b in the 50 ohm range. Both follow from the RPIA paper, section III, with the copy ratio written out.

A servo holds the output units' current to a multiple of the 50 uA reference, with its crossover near 90 kHz, far below the band. Every npn13G2 sits under a MOS cascode whose gate follows a replica of its emitter, so that no npn13G2 sees more than 1.5 V between collector and emitter, also during start-up and power-down, with the transducer at IN.

KOTAR has no clocked logic. RANGE and PD are static levels, which thick-oxide inverters shift from DVDD to VDD, so the logic checks of the specification (a self-checking bench, a reset test in Icarus, the kit's OpenROAD flow) have nothing to judge.

## Pins

| pin | level | function |
|---|---|---|
| VDD | 2.375 to 2.625 V | analog supply |
| VSS | 0 V | ground, and the return of Rf |
| DVDD | 1.08 to 1.32 V | level of RANGE and PD |
| IN | about 0.84 V DC | input pad, AC coupled by the source |
| OUT | about VDD - 0.33 V DC | current output into the load, which returns to VDD |
| IREF | 1.16 to 1.68 V | 50 uA reference current drawn out of the pin |
| RANGE | DVDD logic | 0: 50 ohm match, 1: 200 ohm match |
| PD | DVDD logic | 1: power-down |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| VDD | 2.375 | 2.5 | 2.625 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| IREF, drawn out of the pin | | 50 | | uA |
| IREF pin voltage, at which the reference source must work | 1.16 | 1.41 | 1.68 | V |
| VDD rise time from zero, PD low or high | 10 | | 100 | us |
| source resistance, 50 ohm range | | 50 | | ohm |
| source resistance, 200 ohm range | | 200 | | ohm |
| load, from OUT to VDD | | 1 kohm in parallel with 2 pF | | |
| bond wire at every pad | | 1 | | nH |

The three corners are tt (typical devices and passives, 2.5 V, 27 C), slow_cold (ss devices, worst-case passives and npn, 2.375 V, -20 C) and fast_hot (ff devices, best-case passives and npn, 2.625 V, 85 C).
## Electrical characteristics

Over the three corners, from the CI run of 25 December 2026 (`.ci/run`, which runs `signoff run` on `signoff/kotar_core.toml` and `signoff/kotar.toml`), the run whose figures the README's table gives. Transistor figures come from the extracted core with the other four blocks' schematics, and the model's from `kotar/model.py` with its parameters from block simulations at the same corner (the model bench). Min and max are over the corners, and over 20 mismatch samples at each corner where the row says so. Typical is tt. For S11, min is the best corner's worst value.

| parameter | conditions | min | typical | max | unit | from |
|---|---|---|---|---|---|---|
| gain, pad to load | 5 MHz, either range, 20 mismatch samples a corner | 19.11 | 19.96 | 20.80 | dB | extracted core |
| gain, pad to load | 5 MHz, either range | 19.24 | 19.95 | 20.73 | dB | model |
| -3 dB bandwidth | 50 ohm range | 65.4 | 86.1 | 334 | MHz | extracted core |
| -3 dB bandwidth | 200 ohm range | 65.5 | 85.5 | 315 | MHz | extracted core |
| worst S11, 1 to 40 MHz | 50 ohm range, 50 ohm source, 20 mismatch samples a corner | -18.8 | -18.8 | -16.5 | dB | extracted core |
| worst S11, 1 to 40 MHz | 50 ohm range, 50 ohm source | -19.4 | -19.4 | -16.9 | dB | model |
| worst S11, 1 to 40 MHz | 200 ohm range, 200 ohm source, 20 mismatch samples a corner | -18.0 | -17.6 | -15.6 | dB | extracted core |
| worst S11, 1 to 40 MHz | 200 ohm range, 200 ohm source | -17.7 | -17.7 | -16.1 | dB | model |
| noise figure | 5 MHz, 50 ohm source at 290 K, the load's own noise left out | 3.42 | 3.80 | 4.27 | dB | extracted core |
| noise figure | 5 MHz, 50 ohm source at 290 K | 3.06 | 3.47 | 3.92 | dB | model |
| noise figure | 5 MHz, 200 ohm source at 290 K, the load's own noise left out | 1.29 | 1.46 | 1.69 | dB | extracted core |
| noise figure | 5 MHz, 200 ohm source at 290 K | 1.14 | 1.31 | 1.53 | dB | model |
| noise figure | 2 MHz, 50 ohm source | 4.22 | 4.72 | 5.38 | dB | extracted core |
| noise figure | 2 MHz, 200 ohm source | 1.63 | 1.87 | 2.22 | dB | extracted core |
| THD | 5 MHz, 500 mVpp on the load, 50 ohm range | -47.7 | -47.6 | -44.4 | dBc | extracted core |
| THD | 5 MHz, 500 mVpp on the load, 200 ohm range | -46.6 | -46.6 | -43.5 | dBc | extracted core |
| echo gain | 5 MHz burst through either transducer model | 19.23 | 19.94 | 20.72 | dB | extracted core |
| phase margin, signal loop | 50 ohm range, worst of five source cases | 50.8 | 65.7 | | deg | extracted core |
| phase margin, signal loop | 200 ohm range, worst of three source cases | 54.2 | 76.4 | | deg | extracted core |
| least distance of the loop's phase from -180 deg below its crossover | 50 / 200 ohm range, worst source case | 0.29 / 0.015 | 0.34 / 0.015 | | deg | extracted core |
| phase margin, bias loop | | 88.9 | 89.2 | | deg | extracted core |
| settling after a 10 us supply ramp | transducer model at IN, supply current within 1%, OUT within 5 mV | | 3.8 | 4.1 | us | extracted core |
| settling after a 1 us supply ramp | the same | | 7.8 | 7.8 | us | extracted core |
| settling after PD release | transducer model at IN, also after a ramp with PD high | | 6.0 | 7.2 | us | extracted core |
| largest load voltage through PD entry and release | | | 0.48 | 0.70 | V | extracted core |
| output settling after a RANGE change | within 1% of the final amplitude | | 86 | 86 | ns | extracted core |
| overload recovery | 2 us bursts at 0.3 and 1 Vpp on the pad through each transducer, level within 1% and gain within 0.1 dB, worst case | 5.35 | 5.35 | 6.4 | us | extracted core |
| largest Vce of any npn13G2 | 10 us ramp, PD pulse, full swing, power cycle | | 1.44 | 1.46 | V | extracted core |
| largest Vce of any npn13G2 | slow_cold at VDD 2.625 V | | | 1.492 | V | extracted core |
| largest voltage across any LV MOS device | the same cases | | 1.18 | 1.31 | V | extracted core |
| power | VDD and DVDD, with the output current through the load | | 19.36 | | mW | extracted core |
| supply current in power-down | PD high | 248 | 248 | 252 | uA | extracted core |
| model against transistors | gain at 5 MHz, both ranges | | 0.006 | 0.007 | dB | model and extracted core |

The noise figure against frequency, from the noise bench of the same run (extracted core, the load's own noise left out):

| source, corner | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 40 MHz |
|---|---|---|---|---|---|---|
| 50 ohm, tt | 7.29 | 4.72 | 3.80 | 3.67 | 3.72 | 3.95 |
| 50 ohm, slow_cold | 6.59 | 4.22 | 3.42 | 3.31 | 3.38 | 3.62 |
| 50 ohm, fast_hot | 8.29 | 5.38 | 4.27 | 4.09 | 4.12 | 4.33 |
| 200 ohm, tt | 3.19 | 1.87 | 1.46 | 1.41 | 1.44 | 1.57 |
| 200 ohm, slow_cold | 2.79 | 1.63 | 1.29 | 1.25 | 1.29 | 1.43 |
| 200 ohm, fast_hot | 3.85 | 2.22 | 1.69 | 1.62 | 1.64 | 1.75 |

Figures in dB. Below 2 MHz the bias block's noise, mostly the servo pair's through the fold source, dominates.

Rows still open, each listed in `signoff/pending` with its best figure and its recorded attempts: the noise figure in the 50 ohm range at fast_hot (4.27 dB against 4 dB), the 50 ohm noise figure at 2 MHz (5.38 dB against 4.5 dB), the overload recovery (6.4 us against 5 us, and 2 us for the fast row), the settling after every PD release (7.2 us against 5 us) and the signal loop's distance from -180 degrees below its crossover (0.015 degrees against 30). The signal loop is stable with its phase margin at the crossover, but its phase passes within a fraction of a degree of -180 degrees below the crossover while the loop gain is above 1, so it is only conditionally stable.

## Curves

Every curve is at tt (2.5 V, 27 C). Lines from the model are checked against the transistors at the marked points, and the differences are printed beside them.

Gain against frequency in both ranges, from the model, with the transistors' gain at 1, 5, 20, 40 and 100 MHz (`make curves`). The two agree within 0.04 dB up to 40 MHz and within 0.21 dB at 100 MHz.

![Gain against frequency](plots/model_gain_tt.png)

S11 against frequency in both ranges, from the model, with the transistors' S11 at the same points. In the band the model reads up to 1.1 dB better than the transistors, at 40 MHz in the 200 ohm range.

![S11 against frequency](plots/model_s11_tt.png)

Noise figure against frequency, from the model, with the transistors' at 1, 5 and 20 MHz. At 5 MHz the model reads 0.33 dB (50 ohm) and 0.15 dB (200 ohm) low in the CI run of 25 December 2026, because it leaves out the bias block. Below 2 MHz the transistors' noise figure rises steeply, to about 7.3 dB at 1 MHz in the 50 ohm range, and the model does not follow (`doc/notes/servo-noise-low-band.md`).

![Noise figure against frequency](plots/model_nf_tt.png)

Each source's share of F - 1 at 5 MHz, from the model and from the transistors' noise bench.

![Noise shares](plots/model_noise_shares_tt.png)

THD against output level at 5 MHz, from the transistors (`make datasheet-plots`). THD reaches -40 dBc at 545 mVpp (50 ohm range) and 537 mVpp (200 ohm range), so the rated 500 mVpp has less than 1 dB of level to spare. The load cannot swing beyond about 0.7 Vpp, because OUT idles 0.33 V below VDD.

![THD against output level](plots/thd_level_tt.png)

The echo through both transducer models, from the transistors (`make plots`). The load is a copy of the pad burst scaled by 9.94 and delayed 2.2 ns.

![Echo](plots/main_tt.png)

Supply current and output after the supply ramp and after a PD release, from the transistors (`make datasheet-plots`, 25 December 2026).

![Start-up and PD release](plots/startup_tt.png)

Pad and load voltage around the 1 Vpp overload burst and the recovery after it, from the transistors (`make datasheet-plots`, 25 December 2026). The load's level is back within 2.2 us (50 ohm) and 1.65 us (200 ohm), and the pilot's gain within 0.1 dB after 5.25 and 5.3 us.

![Overload recovery](plots/overload_tt.png)

The drawn core (`make plots`), 134 by 211 um. The README's Layout section lists its rows.

![Layout of the core](plots/kotar_core_layout.png)

## How to use it

**Input.** The source must be AC coupled to IN, because IN sits at about 0.84 V, one Vbe above E. Connect the transducer to IN directly. Its own C0 blocks DC, and every start-up, power-down and device-voltage figure of this datasheet holds with the transducer models at IN. A resistive source behind a coupling capacitor, such as the AC benches' 10 nF behind the reference resistor, serves small-signal measurement only. After a supply ramp or a PD release that capacitor recharges through R2 before the loop starts, so the settling takes much longer. With 10 nF in the 200 ohm range or 100 nF in the 50 ohm range the output units fail the 1.5 V Vce limit at every ramp and release, and with 10 nF in the 50 ohm range the stage 1 load exceeds 1.32 V on a 100 us ramp at slow_cold. The input is terminated above the band by 51 ohm and 5.4 pF to VSS, so the current loop stays bounded when IN is open.

**Reference.** Draw 50 uA out of IREF with a current source. Every bias current of KOTAR scales with it, and the servo holds the output units' current to it. The pin sits at 1.22 V at slow_cold, 1.41 V at tt and 1.63 V at fast_hot, and moves by about 55 mV for each 5 uA, so the source must hold its current anywhere from 1.16 to 1.68 V. Over 45 to 55 uA the gain at 5 MHz moves by less than 0.005 dB and the supply current by about 8.5% (`make iref`, schematic blocks with the extracted core, 50 ohm range, at the three corners). The rows hold at 50 uA. At 45 uA the THD at 500 mVpp fails -40 dBc at fast_hot.

**RANGE.** RANGE low selects the 50 ohm match, RANGE high the 200 ohm match. It is a static DVDD level. The MR gate follows RANGE within 2.1 ns, and the output amplitude settles within 1% of its final value within 86 ns of a change, also during a tone. Change RANGE between echoes, not during one you want to keep.

**Supply ramp.** The startup bench brings VDD up from zero in 1, 10 and 100 us. The amplifier settles after each, within 7.8 us of the end of the 1 us ramp and 4.1 us of the end of the 10 us ramp. Every device stays inside its rating on the 10 us ramp (vce bench) with the transducer at IN; the vce bench checks no other ramp. A 1 us ramp is not yet within the ratings: the Q3B and Q5 cascodes see up to 2.3 V for about 2 us, because their gate line comes up after OUT (`signoff/pending`). Use a regulator that rises in 10 us or more.

**Power-down.** PD high stops every current except the reference, the servo's preset and a 10 uA trickle in the output units, about 250 uA from VDD in all. After PD falls, the amplifier waits for its loop to start before it lets the cascode gates and the servo go, and the output is within 5 mV and the supply current within 1% of their final values within 7.2 us at the slowest corner (6.0 us at typical). That misses the project's 5 us row, so with the transducer at IN release PD at least 8 us before the first echo you want to keep. The load stays inside its 0 to 0.7 V range through the entry and the release (0.70 V at most, at slow_cold).

**Overload.** A transmit pulse that reaches IN drives the output into clipping. The overload bench plays a 2 us burst that puts 0.3 Vpp on the pad and one that puts 1 Vpp, the clamp level of a diode T/R switch, through each transducer. The load is back within 1% of its idle level and the gain within 0.1 dB after 5.35 to 6.4 us (6.4 us at fast_hot), which misses the project's 5 us row, listed as open in `signoff/pending`. No oscillation remains after the burst. The device ratings are checked without a burst only. At 1 Vpp the output units reach a Vce of 1.63 V and the stage 1 load 2.03 V (tt, measured before the power-down rework), above their ratings (`signoff/pending`). The 0.3 Vpp burst also takes the output units above 1.5 V Vce and the stage 1 load above 1.32 V, so no overload level at the pad is yet within the ratings.

**Output level.** OUT idles 0.33 V below VDD, and the load voltage cannot change sign, so the load swings at most about 0.7 Vpp. Distortion rises quickly above 500 mVpp, as the THD curve shows, so keep the echo at the pad below 50 mVpp for the rated THD.

## What is not checked

- The wiring resistance inside the core. The extraction carries capacitance only. The bounds computed from the drawn shapes (Rf's wiring 0.67% of Rf, at most 0.37 ohm from X to any base of Q1, both divider ratios within 0.2%) are the only figures for it.
- The other four blocks as drawn. They are simulated from their schematics with estimated loads for the runs between blocks, and have no layout, DRC or LVS.
- Antenna rules and metal density, which the sign-off leaves to the chip.
- Voltages across devices beyond the project's own rows (Vce of every npn13G2, the LV devices' terminal voltages), and any device voltage during an overload burst or a supply ramp other than 10 us.
- Noise of the bias and the reference source, ESD at the pads, and the time-gain-control stage that a later phase adds.
- Corners other than the three, except for the crossings in `doc/crossings.rst`, which were run outside CI on 25 December 2026 with the extracted core.
