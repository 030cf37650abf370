KOTAR distortion at 500 mVpp and 5 MHz
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc
.include $ROOT/benches/thd_tone.inc

* Sense the M4 drain current on copies of R1 and R2a, the resistors of
* kotar_core that carry it away from D. The OSDI devices do not update their
* operating-point values during a transient, so neither M4 nor the resistors
* can report a current. The copies follow the D and M voltages, the corner,
* the temperature and the range switch. The capacitive current into D, about
* 1 uA at 5 MHz, is left out.
bcopyd dcopy 0 v = v(xdut.xloop.d) - v(vss)
bcopym mcopy 0 v = v(xdut.xloop.xcore.m) - v(vss)
* unit chains typed out by tools/divider_netlist.py
vsenser1 dcopy r1copy 0
xr1copy1 r1copy r1copy_1 0 rppd w=2u l=0.615u
xr1copy2 r1copy_1 r1copy_2 0 rppd w=2u l=0.615u
xr1copy3 r1copy_2 r1copy_3 0 rppd w=2u l=0.615u
xr1copy4 r1copy_3 r1copy_4 0 rppd w=2u l=0.615u
xr1copy5 r1copy_4 r1copy_5 0 rppd w=2u l=0.615u
xr1copy6 r1copy_5 0 0 rppd w=2u l=0.615u
vsenser2a dcopy r2acopy 0
xr2acopy1 r2acopy r2acopy_1 0 rppd w=2u l=0.615u
xr2acopy2 r2acopy_1 r2acopy_2 0 rppd w=2u l=0.615u
xr2acopy3 r2acopy_2 r2acopy_3 0 rppd w=2u l=0.615u
xr2acopy4 r2acopy_3 r2acopy_4 0 rppd w=2u l=0.615u
xr2acopy5 r2acopy_4 mcopy 0 rppd w=2u l=0.615u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vddx) v(outl) v(xdut.xloop.d) i(vsenser1) i(vsenser2a)
save xdut.xloop.xout.sf xdut.xloop.xout.f
save xdut.xloop.xout.c3a1 xdut.xloop.xout.c3a2 xdut.xloop.xout.c3a3 xdut.xloop.xout.c3a4
save xdut.xloop.xout.r3a1 xdut.xloop.xout.r3a2 xdut.xloop.xout.r3a3 xdut.xloop.xout.r3a4
set tone_guess = 55m

foreach range 0 1
  * run a guessed tone and size it from the load swing over the last 10 periods
  echo thd: range $range sizing run
  alterparam high_range = $range
  alterparam tone_peak = $tone_guess
  reset
  tran 1n 36u 34u 3.9n uic
  let vload = v(vddx) - v(outl)
  let tone_sized = $tone_guess * 0.5 / (vecmax(vload) - vecmin(vload))

  * run at 500 mVpp and keep the last 15 periods
  echo thd: range $range run at $&tone_sized V peak
  alterparam tone_peak = $&tone_sized
  reset
  tran 1n 36u 33u 3.9n uic
  let vload = v(vddx) - v(outl)
  let vd = v(xdut.xloop.d)
  let im4 = i(vsenser1) + i(vsenser2a)

  * take the fold source and fold device headroom and the folded units' Vce
  let vsdmf = v(xdut.xloop.xout.sf) - v(xdut.xloop.xout.f)
  let vsdm4 = v(xdut.xloop.xout.f) - v(xdut.xloop.d)
  let vceq3a1 = v(xdut.xloop.xout.c3a1) - v(xdut.xloop.xout.r3a1)
  let vceq3a2 = v(xdut.xloop.xout.c3a2) - v(xdut.xloop.xout.r3a2)
  let vceq3a3 = v(xdut.xloop.xout.c3a3) - v(xdut.xloop.xout.r3a3)
  let vceq3a4 = v(xdut.xloop.xout.c3a4) - v(xdut.xloop.xout.r3a4)
  if $range = 0
    wrdata thd_r50.dat vload vd im4 vsdmf vsdm4 vceq3a1 vceq3a2 vceq3a3 vceq3a4
  else
    wrdata thd_r200.dat vload vd im4 vsdmf vsdm4 vceq3a1 vceq3a2 vceq3a3 vceq3a4
  end
end
.endc
.end
