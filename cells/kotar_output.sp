* kotar output stage
.subckt kotar_output b e d out sense vgc vpf vgm4 pdbh vdd vss

* feedback units folded into D, Nx=1 at 0.3 mA, 0.5 V across each Re
* Self-heating is off in the nine units because their thermal node stops the
* operating point at the fast corner, and at 0.25 mW a unit heats by 3 K.
* The LV cascodes are 80 um wide, so their gate-source voltage moves by only
* 0.1 V over the 0.05 to 0.55 mA swing of a unit.
xq3a1 c3a1 b r3a1 vss npn13G2 Nx=1 selft=0
xre3a1 r3a1 e vss rppd w=1u l=6.15u
xcr3a1 r3a1 ga cap_cmim w=11u l=11u
xmc3a1 f ga c3a1 vss sg13_lv_nmos w=80u l=0.13u ng=16
xq3a2 c3a2 b r3a2 vss npn13G2 Nx=1 selft=0
xre3a2 r3a2 e vss rppd w=1u l=6.15u
xcr3a2 r3a2 ga cap_cmim w=11u l=11u
xmc3a2 f ga c3a2 vss sg13_lv_nmos w=80u l=0.13u ng=16
xq3a3 c3a3 b r3a3 vss npn13G2 Nx=1 selft=0
xre3a3 r3a3 e vss rppd w=1u l=6.15u
xcr3a3 r3a3 ga cap_cmim w=11u l=11u
xmc3a3 f ga c3a3 vss sg13_lv_nmos w=80u l=0.13u ng=16
xq3a4 c3a4 b r3a4 vss npn13G2 Nx=1 selft=0
xre3a4 r3a4 e vss rppd w=1u l=6.15u
xcr3a4 r3a4 ga cap_cmim w=11u l=11u
xmc3a4 f ga c3a4 vss sg13_lv_nmos w=80u l=0.13u ng=16

* feedback units returned to VDD through the servo's sense diode
xq3b1 c3b1 b r3b1 vss npn13G2 Nx=1 selft=0
xre3b1 r3b1 e vss rppd w=1u l=6.15u
xcr3b1 r3b1 gb cap_cmim w=12u l=12u
xmc3b1 sense gb c3b1 vss sg13_lv_nmos w=80u l=0.13u ng=16
xq3b2 c3b2 b r3b2 vss npn13G2 Nx=1 selft=0
xre3b2 r3b2 e vss rppd w=1u l=6.15u
xcr3b2 r3b2 gb cap_cmim w=12u l=12u
xmc3b2 sense gb c3b2 vss sg13_lv_nmos w=80u l=0.13u ng=16
xq3b3 c3b3 b r3b3 vss npn13G2 Nx=1 selft=0
xre3b3 r3b3 e vss rppd w=1u l=6.15u
xcr3b3 r3b3 gb cap_cmim w=12u l=12u
xmc3b3 sense gb c3b3 vss sg13_lv_nmos w=80u l=0.13u ng=16
xq3b4 c3b4 b r3b4 vss npn13G2 Nx=1 selft=0
xre3b4 r3b4 e vss rppd w=1u l=6.15u
xcr3b4 r3b4 gb cap_cmim w=12u l=12u
xmc3b4 sense gb c3b4 vss sg13_lv_nmos w=80u l=0.13u ng=16

* copy unit, one ninth of the current in Rf
xq5 c5 b r5 vss npn13G2 Nx=1 selft=0
xre5 r5 e vss rppd w=1u l=6.15u
* zero at 69 MHz against the load pole
xcb5 r5 e cap_cmim w=30u l=30u
xcr5 r5 gb cap_cmim w=12u l=12u
xmc5 out gb c5 vss sg13_lv_nmos w=80u l=0.13u ng=16

* cascode gate lines, Q3A on its own
* Each line follows its units' emitters above 0.6 MHz, so a collector rises
* with its emitter and Vce swings less than the emitter at 500 mVpp. The
* Q3B and Q5 line follows by about 20%, because 30% left only 44 degrees of
* signal-loop margin with the direct transducer at slow_cold. The Q3A line
* follows by 15%, to keep those collectors about 0.1 V below F at the slow
* corner's current peak. The lines join vgc in power-down.
xrga vgc ga vss rhigh w=1u l=37u
xcva ga vss cap_cmim w=49u l=49u
xmgab ga pdbh vgc vdd sg13_hv_pmos w=4u l=0.45u
xrgb vgc gb vss rhigh w=1u l=24u
xcvb gb vss cap_cmim w=55u l=55u
xmgbb gb pdbh vgc vdd sg13_hv_pmos w=4u l=0.45u

* fold source, 2.5 mA set by the servo, 0.2 V of degeneration
xrf vdd sf vss rppd w=10u l=2.8u
xmf f vpf sf vdd sg13_lv_pmos w=460u l=0.5u ng=40

* fold device into D, saturated down to 0.2 V at 2.3 mA
xm4 d vgm4 f vdd sg13_hv_pmos w=1040u l=0.45u ng=104

* power-down clamp, keeps the fold source's LV drain at VDD
xmpf f pdbh vdd vdd sg13_hv_pmos w=2u l=0.45u

* F catch for the supply ramp
* It holds F above VDD less 1.1 V until the servo drives the fold source, and
* stays 0.4 V short of conducting in operation.
xmcf vdd vdd f vss sg13_hv_nmos w=2u l=0.45u
.ends kotar_output
