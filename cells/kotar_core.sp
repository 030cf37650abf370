* kotar input core
.subckt kotar_core x e d c2 vg2 mrg vss

* input device, five Nx=10 at 0.58 mA each for low rb
xq1a c1 x e vss npn13G2 Nx=10
xq1b c1 x e vss npn13G2 Nx=10
xq1c c1 x e vss npn13G2 Nx=10
xq1d c1 x e vss npn13G2 Nx=10
xq1e c1 x e vss npn13G2 Nx=10

* cascode, HV because c2 reaches VDD in power-down
xm2 c2 vg2 c1 vss sg13_hv_nmos w=200u l=0.45u ng=20

* Rf 11.1 ohm, four units for current and matching
xrfa e vss vss rppd w=10u l=1.44u
xrfb e vss vss rppd w=10u l=1.44u
xrfc e vss vss rppd w=10u l=1.44u
xrfd e vss vss rppd w=10u l=1.44u

* divider, R2 = R2a + MR in the 50 ohm range
* Every unit is 2 x 0.615 um (114.7 ohm), interdigitated in one array with
* a dummy at each end, so the R2/R1 ratios track over gradient and etch.
* R1 six units, R2a five, R2b 34, typed out by tools/divider_netlist.py
xr11 vss r1_1 vss rppd w=2u l=0.615u
xr12 r1_1 r1_2 vss rppd w=2u l=0.615u
xr13 r1_2 r1_3 vss rppd w=2u l=0.615u
xr14 r1_3 r1_4 vss rppd w=2u l=0.615u
xr15 r1_4 r1_5 vss rppd w=2u l=0.615u
xr16 r1_5 d vss rppd w=2u l=0.615u

xr2a1 d r2a_1 vss rppd w=2u l=0.615u
xr2a2 r2a_1 r2a_2 vss rppd w=2u l=0.615u
xr2a3 r2a_2 r2a_3 vss rppd w=2u l=0.615u
xr2a4 r2a_3 r2a_4 vss rppd w=2u l=0.615u
xr2a5 r2a_4 m vss rppd w=2u l=0.615u

xr2b1 m r2b_1 vss rppd w=2u l=0.615u
xr2b2 r2b_1 r2b_2 vss rppd w=2u l=0.615u
xr2b3 r2b_2 r2b_3 vss rppd w=2u l=0.615u
xr2b4 r2b_3 r2b_4 vss rppd w=2u l=0.615u
xr2b5 r2b_4 r2b_5 vss rppd w=2u l=0.615u
xr2b6 r2b_5 r2b_6 vss rppd w=2u l=0.615u
xr2b7 r2b_6 r2b_7 vss rppd w=2u l=0.615u
xr2b8 r2b_7 r2b_8 vss rppd w=2u l=0.615u
xr2b9 r2b_8 r2b_9 vss rppd w=2u l=0.615u
xr2b10 r2b_9 r2b_10 vss rppd w=2u l=0.615u
xr2b11 r2b_10 r2b_11 vss rppd w=2u l=0.615u
xr2b12 r2b_11 r2b_12 vss rppd w=2u l=0.615u
xr2b13 r2b_12 r2b_13 vss rppd w=2u l=0.615u
xr2b14 r2b_13 r2b_14 vss rppd w=2u l=0.615u
xr2b15 r2b_14 r2b_15 vss rppd w=2u l=0.615u
xr2b16 r2b_15 r2b_16 vss rppd w=2u l=0.615u
xr2b17 r2b_16 r2b_17 vss rppd w=2u l=0.615u
xr2b18 r2b_17 r2b_18 vss rppd w=2u l=0.615u
xr2b19 r2b_18 r2b_19 vss rppd w=2u l=0.615u
xr2b20 r2b_19 r2b_20 vss rppd w=2u l=0.615u
xr2b21 r2b_20 r2b_21 vss rppd w=2u l=0.615u
xr2b22 r2b_21 r2b_22 vss rppd w=2u l=0.615u
xr2b23 r2b_22 r2b_23 vss rppd w=2u l=0.615u
xr2b24 r2b_23 r2b_24 vss rppd w=2u l=0.615u
xr2b25 r2b_24 r2b_25 vss rppd w=2u l=0.615u
xr2b26 r2b_25 r2b_26 vss rppd w=2u l=0.615u
xr2b27 r2b_26 r2b_27 vss rppd w=2u l=0.615u
xr2b28 r2b_27 r2b_28 vss rppd w=2u l=0.615u
xr2b29 r2b_28 r2b_29 vss rppd w=2u l=0.615u
xr2b30 r2b_29 r2b_30 vss rppd w=2u l=0.615u
xr2b31 r2b_30 r2b_31 vss rppd w=2u l=0.615u
xr2b32 r2b_31 r2b_32 vss rppd w=2u l=0.615u
xr2b33 r2b_32 r2b_33 vss rppd w=2u l=0.615u
xr2b34 r2b_33 x vss rppd w=2u l=0.615u

* range switch at the X end, about 35 ohm on
xmr x mrg m vss sg13_hv_nmos w=80u l=0.45u ng=16

* termination, 50 ohm above 580 MHz, bounds the current loop with IN open
xrt x t vss rppd w=8u l=1.3u
xct t vss cap_cmim w=60u l=60u

* 16.2 pF more at X, switched in with MR in the 50 ohm range
* With IN open the fold's path to X has a pole at (R2 + 50 ohm) x 5.4 pF,
* which left 31 degrees of margin. One cmim holds at most 8 pF.
xcs1 x s cap_cmim w=60u l=60u
xcs2 x s cap_cmim w=60u l=60u
xcs3 x s cap_cmim w=60u l=60u
xms s mrg vss vss sg13_hv_nmos w=80u l=0.45u ng=16

* plate bleed, 100 kohm
* A power-down in the 200 ohm range pulls X down and leaves the plate below
* VSS, which would kick X at the next change to the 50 ohm range.
xrs s vss vss rhigh w=1u l=73u
.ends kotar_core
