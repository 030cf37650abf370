* kotar gain stages
.subckt kotar_gain c2 b vpl vn2 pdh pdbh vdd vss

* stage 1 load, 2.9 mA, 57.5 times the reference
xrl vdd sl vss rppd w=10u l=3.74u
xml c2 vpl sl vdd sg13_lv_pmos w=264.5u l=0.5u ng=23

* stage 2, 0.35 mA
xrs2 vdd s2 vss rppd w=2u l=3.0u
xm5 b c2 s2 vdd sg13_hv_pmos w=70u l=0.45u ng=10
xm6 b vn2 vss vss sg13_hv_nmos w=40u l=2u ng=4

* Miller capacitor with its zero resistor, 400 MHz crossover
xcc b cz cap_cmim w=55u l=55u
xrz cz c2 vss rppd w=2u l=12u

* power-down clamp, stage 2 off
xmpc c2 pdbh vdd vdd sg13_hv_pmos w=2u l=0.45u
.ends kotar_gain
