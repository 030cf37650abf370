# Operating point did not converge at the corners

ngspice's Newton iteration failed on the whole amplifier: at every corner
once the output cascodes were LV, at the cold corner always, and at the fast
corner with self-heating on. The fallback transient operating point then
either stopped on "timestep too small" or returned a state that had not
settled, with |T| flat at 0.9 in the loop bench. Because ngspice solves the
operating point again for every `ac`, the loop bench gave no margin at any
corner and took over three minutes doing it.

Newton finds the operating point only from a full set of seeds. A seed for
15 loop nodes was not enough, and a seed for every node is.

## Seeds

`benches/nodeset.inc` seeds every node of the amplifier, including the
inner nodes of the kit's devices (the npn thermal nodes among them). You
regenerate it with:

```
make nodeset
```

`tools/nodeset.py` runs a typical transient through `signoff sim`, with the
project's cells and options, from a 10 us supply ramp with IN open. It takes
every node at the end of 60 us in the 50 ohm range and at the end of 90 us
after a change to the 200 ohm range, and fails if any node still moves by
more than 1 mV over the last 10 us of either. A node that moves with the
range (the level shifter, the MR gate, D and F) is seeded through the
parameter `rangesel`, which every AC deck defines. Without that, the range
nodes were seeded to the 50 ohm state, and 2 of the 60 mismatch samples of
the gain bench (both at slow_cold) needed gmin stepping or the transient
fallback in the 200 ohm range. Left unseeded, they made Newton fail at
typical and in 7 of its 20 samples, one of which did not converge at all.

The script reads the node names from the simulation, so it follows any
change to the circuit, but the seeds do not: rerun it after every change to
a cell. A seed for a node that no longer exists is silently ignored by
ngspice, which is why the live check below exists.

The transient changes range at 60 us rather than starting in the 200 ohm
range, because a supply ramp in the 200 ohm range with IN open stops on
"timestep too small" in Q1.

## Live check

Every AC deck (s11, gain, noise, loop) runs `op` before each analysis and
checks two levels. It prints an error line and writes no figure or data
file when either is outside its window, so the row fails.

| level | window | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| drop across the stage 1 load (Q1's 2.9 mA in 104 ohm) | 0.15 to 0.5 V | 0.297 | 0.324 | 0.270 |
| X (node `in`) | 0.6 to 1.1 V | 0.839 | 0.899 | 0.763 |

With the full seeds, every operating point of the s11, noise, loop and gain
benches at the three corners, and of the gain bench's 60 mismatch samples,
converges by Newton alone. The loop bench now runs in about 5 s at typical.

## Kept from the first fixes

- Self-heating is off in the two replica diodes and the nine output units
  (under 3 K of heating each). With it on, the thermal node returns NaN in
  the first iteration.
- AC decks still run `optran 1 1 1 50n 300u 0`, so a failed Newton step is
  followed by gmin and source stepping and then a 300 us transient. The
  live check decides whether such a result is used.
- The AC decks couple their reference resistor through 10 nF, not 100 nF.
  S11 and the gain are taken at the pad, so the capacitor does not enter
  them. In the noise bench it is 3 ohm of reactance at 5 MHz.
- Transient decks start from zero with uic and a 10 us supply ramp, which
  converges at every corner.
