* KOTAR control level shifters

.subckt kotar_ctrl range pd mrg pdh pdbh dvdd vdd vss

* invert range on DVDD
xm1 rangeb range vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick oxide, DVDD reaches the thin oxide's 1.32 V
xm2 rangeb range dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos for mobility

* shift range to VDD
xm3 rangen range vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ overpowers the pmos down to 0.9 V input
xm4 rangep rangeb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ overpowers the pmos down to 0.9 V input
xm5 rangen rangep vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long, easy to overpower
xm6 rangep rangen vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long, easy to overpower

* drive the MR gate
xm7 mrg rangep vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ MR gate is about 50 fF
xm8 mrg rangep vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ MR gate is about 50 fF

* invert pd on DVDD
xm9 pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick oxide, DVDD reaches the thin oxide's 1.32 V
xm10 pdb pd dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos for mobility

* shift pd to VDD
xm11 pdn pd vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ overpowers the pmos down to 0.9 V input
xm12 pdp pdb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ overpowers the pmos down to 0.9 V input
xm13 pdn pdp vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long, easy to overpower
xm14 pdp pdn vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long, easy to overpower

* drive the switch gates
xm15 pdh pdn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 pF of switch gates
xm16 pdh pdn vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 0.4 pF of switch gates
xm17 pdbh pdp vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 pF of switch gates
xm18 pdbh pdp vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 0.4 pF of switch gates

.ends kotar_ctrl
