# Wiring resistance in series with Rf

Rf is 11.1 ohm, four rppd units of 10 x 1.44 um (44.4 ohm each, contacts
included in the kit's model). The extraction carries capacitance only, so
the metal and vias between the E pin, the units and the VSS pin are not in
any simulation. They were computed by hand from the drawn core
(`layout/kotar_core.py`, built by `make layout`) and must stay below 1% of
Rf, 0.111 ohm.

The E and VSS pins sit at the centre of the E strap and of the VSS bus,
straight above and below the four units, which are placed at 5.75 and
17.25 um either side of that centre. The output stage's feedback current
must join E at that pin. The Q1 emitters reach the E strap through their own
Metal2 and Metal3 descents. That resistance is in series with each emitter
only, so it degenerates Q1 by about 1% and is not part of Rf.

The typical figures are Magic's extraction values for SG13G2: Metal1 0.110
ohm/sq, Metal2 to Metal5 0.088 ohm/sq, and 9 ohm for each Via1 cut. A Via1
cut is taken as 20 ohm at the high-end corner.

## Each unit's heads

| path, one unit | drawn | resistance |
|---|---|---|
| VSS head to the bus, Metal1 alone | 3.32 um long, 9.96 um wide | 0.037 ohm |
| E head into its via field, Metal1 | about 2.2 um long, 9.96 um wide | 0.024 ohm |
| E head up to Metal2 | 160 Via1 cuts | 0.056 ohm (0.125 at the high end) |

The VSS side also has 140 Via1 cuts to Metal2 and Metal3 in parallel with
its Metal1, which the figure leaves out. With the four units in parallel, the
heads add 0.009 ohm on the VSS side and 0.020 ohm on the E side (0.037 at
the high end).

## Bus and strap

The VSS bus is 4.4 um high with Metal1 to Metal4 on top of each other and
full via arrays, 0.0232 ohm/sq. The E strap is 4.35 um high with Metal2 to
Metal4, 0.0293 ohm/sq. From the pin edge (2 um off the centre) to the inner
unit the bus carries half the current, and from there to the outer unit a
quarter. The unit currents then divide so that the added resistance is the
mean of the units' drops per ampere:

| path | inner unit | outer unit | mean |
|---|---|---|---|
| VSS bus, pin to unit | 0.0099 ohm | 0.0250 ohm | 0.0174 ohm |
| E strap, pin to unit | 0.0126 ohm | 0.0320 ohm | 0.0223 ohm |

## Total

| | typical vias | high-end vias |
|---|---|---|
| VSS side | 0.027 ohm | 0.027 ohm |
| E side | 0.042 ohm | 0.060 ohm |
| in series with Rf | 0.069 ohm, 0.62% | 0.086 ohm, 0.78% |

Both are below 1% of Rf, so no resistor is added to the schematic. The
first drawing had the VSS pin at the left end of the bus, 55 um from Rf,
which alone added about 0.4 ohm (3.6%). The pins were moved to the centre,
Metal4 was added to the bus and the strap, and the E via field was made 8
rows high.
