# Wiring of the drawn input core

The extraction of the core carries capacitance only, so no wiring resistance
reaches a simulation. Every path in series with a low impedance (Rf, Q1's
bases, a divider unit) is therefore computed from the drawn shapes, and every
path that carries DC is checked against the kit's average current densities.
You get every figure below from the layout script itself:

```
python3 layout/kotar_core.py --wiring
```

It prints the divider's links and units one by one, then Rf's wiring and the
resistance from X to each Q1 base, once with typical values and once as a
bound. The cut counts that these figures assume are checked in the drawn GDS
by `tests/test_core_wiring.py`, which fails below them.

| value | typical | bound |
|---|---|---|
| Metal1 | 0.110 ohm/sq | 0.135 ohm/sq |
| Metal2 to Metal5 | 0.088 ohm/sq | 0.103 ohm/sq |
| TopMetal1 | 0.018 ohm/sq | 0.021 ohm/sq |
| Via1 to Via4, a cut | 9 ohm | 20 ohm |
| TopVia1, a cut | 2.2 ohm | 4 ohm |

The bound values are those of the kit's tech LEF. A bound also takes the
worst path: the unit or device farthest from its pin, the pins as drawn, and
a current that leaves a via field row by row (a third of the field's length
in series on each metal).

## Currents

The DC currents are the largest of the three corners, taken from the
operating point of the s11 bench's circuit with the extracted core at tt,
slow_cold and fast_hot, in both ranges. R1 carries V(D) / R1, at most
1.25 mA (slow_cold, 200 ohm range). Rf carries V(E) / Rf, at most 5.9 mA
(1.48 mA a unit). Each Q1 device carries 0.58 mA at its emitter and collector.
The divider's R2 chain, the range switches, X's base current and the
substrate ring carry a few microamperes at most, so they are not listed.

A path passes when its current is at most two thirds of the allowed value
(Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a Via1 to Via4 cut). A
strap of several stacked metals is taken as if its whole current ran on one
Metal2 layer.

| path | current | width or cuts | density | share of the limit |
|---|---|---|---|---|
| R1 unit head and finger, Metal1 | 1.25 mA | 2.3 um | 0.54 mA/um | 54% |
| R1 link end, Via1 field | 1.25 mA | 40 cuts | 31 uA a cut | 8% |
| R1 link track, Metal2 to Metal4 | 1.25 mA | 3.65 um | 0.34 mA/um | 17% |
| R1 VSS track, Metal2 to Metal4 | 1.25 mA | 3.65 um | 0.34 mA/um | 17% |
| VSS trunk, Metal4 to TopMetal1 | 1.25 mA | 3.0 um | 0.42 mA/um | 21% |
| D link, as an R1 link | 1.25 mA | 40 cuts, 3.65 um | as R1 | as R1 |
| Rf head, Metal1 | 1.48 mA | 9.96 um | 0.15 mA/um | 15% |
| Rf E head, Via1 field | 1.48 mA | 180 cuts | 8 uA a cut | 2% |
| E strap, Metal2 to TopMetal1, either side of the pin | 2.95 mA | 4.35 um | 0.68 mA/um | 34% |
| VSS bus, Metal1 to TopMetal1, left of the pin (half of Rf and all of R1) | 4.2 mA | 4.4 um | 0.95 mA/um | 48% |
| Q1 emitter descent, Metal2 and Metal3 | 0.58 mA | 2.0 um | 0.29 mA/um | 15% |
| Q1 collector bar, Metal1, between two feeds | 0.17 mA | 0.44 um | 0.39 mA/um | 39% |
| Q1 collector feeds, Metal1 | 0.29 mA | 1.0 um | 0.29 mA/um | 29% |
| C1 strap, Metal1 and Metal2, beside the cascode | 1.16 mA | 1.6 um | 0.73 mA/um | 36% |
| cascode strip, Metal1 and Metal2 over the whole finger | 0.29 mA | 0.29 um | 1.0 mA/um on Metal2 | 50% |
| cascode strip, Via1 along the strip | 0.29 mA | 12 cuts or more | 24 uA a cut | 6% |

The cascode's strips used to reach Metal2 only in the outer thirds of each
finger, which left the middle third on the PCell's Metal1 alone. Every strip
now runs on Metal1 and Metal2 with Via1 over the whole finger, so that no
strip carries its current on Metal1 alone.

## Divider

The 47 rppd units of 114.7 ohm stand in one row at a 2.6 um pitch, with R1,
R2a and R2b interleaved about a common centre and a dummy at each end. The
chain runs from VSS through R1 (units 5, 13, 19, 27, 33, 41), then R2a in
reverse order (37, 30, 23, 16, 9), so that D joins units 41 and 37, then R2b
from unit 8 down to 1 and from 10 up to 45, so that M joins units 9 and 8
and X leaves at the right end. D and M are links like the others, with the D
pin at the middle of its track and MR reaching the M track from above on
Metal5.

Every link, adjacent or not, is drawn the same way. A Metal1 finger 2.3 um
wide runs from each unit's head out to the link's track, where a Via1 field
of 5 by 8 cuts (40) lands it on a track of Metal2, Metal3 and Metal4 3.65 um
high. Each side of the row has three tracks, 0.3 um apart. The tracks are
assigned so that no two links on one track overlap and no unit reaches
further out than two tracks over both its heads together, which keeps the
fingers of any two units within 7.9 um of each other. Adjacent units are no
longer joined on Metal1, because that gave them less wiring than the others.

A unit's wiring is its two finger ends with their fields and half of each of
its two tracks. The bound figures are:

| | typical | bound |
|---|---|---|
| least unit wiring | 0.59 ohm | 1.17 ohm |
| largest unit wiring (a unit reaching two tracks out) | 1.11 ohm | 1.80 ohm |
| spread between units | 0.51 ohm (0.45% of a unit) | 0.62 ohm (0.54%) |
| largest unit's wiring against a unit | 0.96% | 1.57% |
| error of (R2a + R2b) / R1 | -0.17% | -0.20% |
| error of R2a / R1 | -0.07% | -0.09% |
| VSS terminal beyond its field (own track and doubled trunk to the bus) | 0.37 ohm | 0.43 ohm |
| X terminal beyond its field (to the X trunk and plate) | 0.22 ohm | 0.25 ohm |

The ratio errors include the terminals. Both ratios hold within 0.2%, and
the part of the wiring that differs from unit to unit, the only part that
moves a ratio, is 0.54% of a unit at the bound, inside the 1% that the
wiring rule allows. The wiring common to every unit (1.17 ohm, 1.0% of a
unit, at the bound) scales the whole string alike, as the sheet resistance
does, and stays far inside rppd's own spread of 10%. Two fields of 40 cuts
are 1.0 ohm by themselves at 20 ohm a cut, and a larger field needs a higher
track and therefore longer fingers. With the tracks assigned as above,
fields of 6, 7, 9 and 10 rows put the largest unit's wiring at 1.78, 1.65,
1.52 and 1.49% of a unit (1.57% with the eight rows kept), and with the
tracks assigned in order of position alone, 4 to 16 rows gave 1.74 to
2.44%.

Before this drawing, each link between non-adjacent units ran through four
single cuts and only some links had them, so R1 was about 37% high, R2a 36%
and R2b 12%, and (R2a + R2b) / R1 was 5.47 instead of 6.5.

## Rf

Rf is 11.1 ohm, four rppd units of 10 x 1.44 um (44.4 ohm each, contacts
included in the kit's model), placed at 5.75 and 17.25 um either side of the
centre. The E and VSS pins are 4 um wide at the centre of the E strap and of
the VSS bus, straight above and below the units. The output stage's feedback
current must join E at that pin. The Q1 emitters reach the E strap through
their own descents, whose resistance is in series with each emitter only and
is not part of Rf.

Each unit's E head reaches the strap through a Via1 field of at least 180
cuts (189 on three units), and its VSS head runs on Metal1 into the bus, with
140 or more Via1 cuts to Metal2 and Metal3 in parallel that the bound leaves
out. The E strap is 4.35 um high on Metal2 to Metal5, with TopMetal1 on its
lower 2.65 um. The VSS bus is 4.4 um high on Metal1 to TopMetal1. Along a
strap, the pin edge feeds half the current to the inner unit and a quarter
from there to the outer unit. The bound takes the outer unit's drop as if
every unit saw it.

| path | typical | bound |
|---|---|---|
| E heads, four in parallel | 0.0189 ohm | 0.0355 ohm |
| VSS heads, four in parallel | 0.0092 ohm | 0.0112 ohm |
| E strap, pin to the outer unit | 0.0138 ohm | 0.0161 ohm |
| VSS bus, pin to the outer unit | 0.0098 ohm | 0.0115 ohm |
| in series with Rf | 0.052 ohm (0.47%) | 0.074 ohm (0.67%) |

Both are below 1% of Rf (0.111 ohm), so no resistor is added to the
schematic. The first drawing had the VSS pin at the left end of the bus,
55 um from Rf, which alone added about 0.4 ohm. The straps of the drawing
before this one, on Metal1 to Metal4 and Metal2 to Metal4 with 160 cuts a
unit, came to 0.169 ohm (1.52%) as a bound.

## Q1's bases

Each of the five npn13G2 (Nx=10) devices has its base bar fed along its whole
length from a Metal1 plate below it. The plate reaches an X plate over the
row through two via stacks (Via1, Via2 and Via3, 217 cuts a level for the
device) on either side of the emitter descent, which was narrowed to 2 um to
make room. The X plate runs over the whole row on Metal4, Metal5 and
TopMetal1, 8.9 um high, and joins the X trunk at its right end. The X pin is
at the centre of the row, so the bases are fed at the centre and at both ends
by the plate, and the Metal1 base strap under the plate remains as before.

The bound runs from the pin's edge along the plate to the middle of the
device's via stacks, then through the three via levels of both stacks in
parallel, and through the Metal1 plate from the stacks to the bar.

| device | typical | bound |
|---|---|---|
| q1c, at the centre | 0.14 ohm | 0.29 ohm |
| q1b, q1d | 0.17 ohm | 0.33 ohm |
| q1a, q1e, at the ends | 0.20 ohm | 0.37 ohm |

Every base is within 0.5 ohm of X, against 1.4 to 9.5 ohm on the one-end-fed
Metal1 strap of the drawing before.

## Substrate ring

Each Q1's P+ ring carries a column of 18 contacts with Metal1 on both of its
sides, where no base or collector wire crosses it. Between two devices the
rings share one Metal1 strip, and a Metal3 strap from every strip rises to
the substrate ties at y = 40.8 um, which are tied to the VSS trunk. Every
collector is then within about 11 um of a contacted tie.

## Seeds after a redraw

The extraction names the divider units' inner nodes by their position
(`net_101_725_54_18` is x = 101.725 um, y = 54.18 um), so moving the array
renames them. A seed in `benches/nodeset.inc` for a node that no longer
exists is ignored when it is a number, but one written as an expression in
`rangesel` stops ngspice with ".nodeset syntax error", and every AC bench
then gives no figure. After every change to the layout, you rerun
`make nodeset` before the benches.
