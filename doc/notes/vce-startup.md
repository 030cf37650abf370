# Vce above 1.5 V while the loop starts

The first vce runs reached 2.0 to 2.07 V on the output units (q5, q3b). The
cascode gate replica comes up with the supply, but the units carry no
current until the loop has closed, so each collector floated to the gate
voltage less a threshold. The same happened for about 2 us after every PD
release, and in steady power-down the trickle left 1.52 V.

Fixes:
- An HV NMOS follower keeps B at or above the trickle level while the loop
  starts, so the units never fall to zero current. Its diode is 4 um wide so
  that it stays off at the bottom of the 500 mVpp swing (a 1 um diode cost
  11 dB of THD). It is cut in power-down, where it had raised the PD current
  to 1 mA. A 2 pF capacitor on its gate absorbs the step of its drain at a
  release, which otherwise lifted B by 0.13 V for 20 ns.
- The replica sits 0.28 V lower in power-down, and stays there after a ramp
  or a release until the loop has started, which a detector on c2 reports
  (note "Power-down entry and wake-up"). By then the units carry their
  current. Never end the low level before the loop's start: a unit at its
  trickle under the working gate level reaches about 1.6 V.
- The cascode gates join the replica at once on entry into power-down, so
  the collectors fall with the current.

The largest Vce in the vce bench (schematic) is now 1.45 V at tt, 1.48 V at
slow_cold and 1.41 V at fast_hot, all at a release.
