KOTAR reference current tolerance at 5 MHz
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc
.include $ROOT/benches/thd_tone.inc

* shift the reference drawn from IREF, swept with signoff's --at iref_shift=...
.param iref_shift = 0
ishift irefx 0 {iref_shift}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vddx) v(outl) v(in) v(iref) vdd#branch

* play about 100 mVpp on the load through the cable-fed transducer
echo iref: 50 ohm range, tone from 30 us
alterparam high_range = 0
alterparam tone_peak = 5.5m
reset
tran 1n 36u 33u 3.9n uic
let vload = v(vddx) - v(outl)
let vpad = v(in)
let vpin = v(iref)
let idd = -i(vdd)
wrdata iref.dat vload vpad vpin idd
.endc
.end
