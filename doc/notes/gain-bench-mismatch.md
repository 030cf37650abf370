# AC gain bench lost a third of its mismatch samples

With the first seeds, Newton failed on the operating point in 26 of 63 gain
runs, and the transient fallback stopped on "timestep too small". The gain
rows were then not measured. For a while the gain bench was a multitone
transient from the supply ramp instead, which took about 80% of the CI time.

Fix: with the full seeds of `benches/nodeset.inc` (see the note on the
operating point), the gain bench is an AC sweep again. Every one of the 20
mismatch samples at each of the three corners, and the three corners
themselves, converged by Newton with a live operating point, checked with:

```
signoff sim signoff/kotar.toml gain --corner tt,slow_cold,fast_hot --samples 20 -j 3
```

Each range is swept from 5 MHz to 1 GHz, 40 points a decade, with the
reference resistor AC coupled through 10 nF. The post takes the load over
the pad at 5 MHz and interpolates the -3 dB frequency above it in log
frequency. One corner takes about 1.5 s, and the 63 runs take about 25 s
on three cores.

If a sample ever prints "operating point is not alive", rerun
`make nodeset` first. A sample whose operating point still fails must not
be dropped, because the row then fails as it should.
