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
xr1 d vss vss rppd w=2u l=5.04u
xr2a d m vss rppd w=2u l=4.24u
xr2b m x vss rppd w=2u l=30.0u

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
