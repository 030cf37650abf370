# LV devices above their 1.2 V rating

The LV MOS devices are thin-oxide 1.2 V devices (SG13G2 Process
Specification, section 1, General Information). The vce bench writes the
drain-source, gate-source and gate-drain voltage of every LV device of the
amplifier to mos.dat, and the project holds each to 1.32 V, the 1.2 V rating
plus the 10% that DVDD's range allows.

The first run of these columns found:

| device | largest voltage | when |
|---|---|---|
| fold source MF | 2.0 to 2.2 V drain-source | supply ramp, F pulled down before the servo drives MF |
| Q3B and Q5 cascodes | 1.6 to 1.84 V drain-source | end of the ramp, cascode gate 4 us behind VDD |
| 50 uA copies xma, xmb | 1.78 V drain-source and gate-drain | power-down, copy off with its drain at 0.85 V |
| preset copy xmpc | 1.40 V drain-source | fast_hot, drain on a 1 um NMOS diode |

## What was changed

- The cascode gate replica comes up with the supply at its power-down
  level, 0.28 V low, and the gate filter is 0.12 us instead of 4 us. The
  collectors then follow VDD on a ramp.
- An HV NMOS with gate and drain at VDD catches F at VDD less 1.1 V while the
  loop starts.
- The 50 uA copies stay biased in power-down and their HV cascodes open
  instead (gate on pdh), so each LV drain stays at its source. The load gate
  line is no longer switched, so the copies share the filtered line.
- The preset sink is a 2/4 um NMOS diode, which lifts the LV copy's drain to
  about 1.3 V.
- The PD and RANGE edges in the vce bench take 10 ns. With 1 ns edges the
  pads rang and lifted the DVDD-domain gates 5 mV above DVDD.

F is not clamped near VDD - 0.6 V in power-down. The fold source's gate is
held at its working level by the servo preset, so such a clamp would carry
2.5 mA. F goes to VDD as before, and Q3A's gate line joins vgc in
power-down, so its cascodes see the same 1.2 V as the others.

## Results

Largest absolute value over the vce record, schematic:

| corner | amplifier devices | where | level shifter inputs, while still LV |
|---|---|---|---|
| tt | 1.15 V | stage 1 load, release | 1.20 V |
| slow_cold | 1.28 V | stage 1 load, release | 1.09 V |
| fast_hot | 1.31 V | Q5 cascode, release after the ramp with PD high | 1.322 V |
| slow_cold at 2.625 V | 1.28 V | stage 1 load, release | 1.09 V |
| fast_hot at 2.375 V | 1.07 V | Q5 cascode, release | 1.322 V |

The level shifter's input inverters (kotar_ctrl xm1, xm2, xm9, xm10) were
LV devices on DVDD itself, so at DVDD = 1.32 V any ground bounce put them
over the row: at a PD edge the chip's 7 mA step bounces VSS and DVDD by about
2 mV, which gave 1.322 V at fast_hot. They are now HV devices (1 and 2 um
wide, 0.45 um long), like the rest of the level shifter, and kotar_ctrl has
no LV device left. The level shifter's rows still hold, with a largest delay of 4.3 ns at
slow_cold and the MR gate switched within 2.1 ns.

The Q5 cascode's 1.31 V at fast_hot comes from a 20 ns pulse at the release:
the B follower turns on before the stage 2 sink and lifts the units to about
50 uA while their drains are still at VDD.
