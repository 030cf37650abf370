# HV cascodes on the output units ran out of headroom

The first cut put HV NMOS cascodes on the nine output units. With its source
near 1.4 V the HV NMOS needs about 1.1 V of gate drive (body effect), so the
cascode gate had to sit near 2.5 V. The replica could not reach it, and the
collectors settled near 1.05 V, which leaves no Vce at the current peak.

Fix: the unit cascodes are LV NMOS (about 0.6 V of gate drive). You keep
their drain-source voltage under the LV rating by holding the collectors
high while the units trickle. The replica that sets the cascode gate stays
biased in power-down, 0.28 V lower, so every collector sits near 1.4 V with
the drains at VDD. The fold source and the stage 1 load are LV PMOS for the
same reason, with power-down clamps that keep their drains near VDD. The
note on LV device stress gives the figures.
