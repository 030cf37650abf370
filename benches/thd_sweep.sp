KOTAR distortion against output level at 5 MHz
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc
.include $ROOT/benches/thd_tone.inc

* set the output level on the load, swept with signoff's --at load_vpp=...
.param load_vpp = 0.5
.csparam load_target = {load_vpp}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vddx) v(outl)
let tone_guess = 0.11 * load_target

foreach range 0 1
  * run a guessed tone and size it from the load swing over the last 10 periods
  echo thd_sweep: range $range sizing run for $&load_target Vpp
  alterparam high_range = $range
  alterparam tone_peak = $&tone_guess
  reset
  tran 1n 36u 34u 3.9n uic
  let vload = v(vddx) - v(outl)
  let tone_sized = tone_guess * load_target / (vecmax(vload) - vecmin(vload))

  * run at the sized tone and keep the last 15 periods
  echo thd_sweep: range $range run at $&tone_sized V peak
  alterparam tone_peak = $&tone_sized
  reset
  tran 1n 36u 33u 3.9n uic
  let vload = v(vddx) - v(outl)
  if $range = 0
    wrdata thd_sweep_r50.dat vload
  else
    wrdata thd_sweep_r200.dat vload
  end
end
.endc
.end
