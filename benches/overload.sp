KOTAR recovery from an overload burst
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc

* select the range, 0 for the 50 ohm match and 1 for the 200 ohm match
.param high_range = 0

* A 5 mV pilot at 2 MHz gives about 1 mV at the pad and 10 mV at the load,
* small enough to stay linear. The low burst of 200 mV puts 0.28 to 0.30 Vpp
* on the pad for ten cycles, more than five times the 50 mVpp of full scale,
* because the saturated amplifier no longer matches the source. The high
* burst is sized at each corner for 1 Vpp on the pad, the clamp level of a
* diode T/R switch, from a short run up to 1 us into a trial burst.
.param pilot_peak = 5m
.param burst_peak = 200m
.param burst_start = 26u
.param burst_stop = 28u
.param burst_edge = 50n

* ramp the supplies
vdd vddx 0 pwl(0 0 10u {vdd})
vdvdd dvddx 0 pwl(0 0 10u {dvdd})

* set the range and keep the amplifier powered
vrange rangesrc 0 {high_range * dvdd}
vpd pdsrc 0 0

* build the burst envelope and the echo
benvelope envelope 0 v = max(0, min(1, min(time - {burst_start}, {burst_stop} - time) / {burst_edge}))
becho echo 0 v = {pilot_peak} * sin(2 * pi * 2meg * time)
+ + {burst_peak} * v(envelope) * sin(2 * pi * 5meg * (time - {burst_start}))

* connect the cable-fed 50 ohm transducer, or cut it off through 1 Gohm
x50 port50 echo bvd50
xcable port50 end50 coax100cm
rlink50 end50 pin {high_range ? 1g : 1m}

* connect the direct 200 ohm transducer, or cut it off through 1 Gohm
x200 port200 echo bvd200
rlink200 port200 pin {high_range ? 1m : 1g}

xdut in out iref range pd vdd dvdd vss kotar

* Q1 saturates hard during the burst. With a 300 mV burst the transient at
* fast_hot stopped on "timestep too small" in Q1 at any gmin up to 1 nS. The
* 200 mV burst is run with gmin raised to 100 pS, which leaks at most 0.1 nA
* across a junction at these levels.
.option gmin=1e-10

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(in) v(vddx) v(outl) v(envelope)
set high_guess = 0.7
set pad_target = 1.0

foreach range 0 1
  alterparam high_range = $range

  * run the low burst
  alterparam burst_peak = 200m
  reset
  echo overload: range $range, low burst from 26 to 28 us
  tran 1n 42u 18u 3.9n uic
  let vpad = v(in)
  let vload = v(vddx) - v(outl)
  let burst = v(envelope) > 0
  if $range = 0
    wrdata overload_r50_low.dat vpad vload burst
  else
    wrdata overload_r200_low.dat vpad vload burst
  end

  * size the high burst from the pad swing 0.4 to 1 us into a trial burst
  alterparam burst_peak = $high_guess
  reset
  echo overload: range $range, sizing the high burst
  tran 1n 27u 25u 3.9n uic
  let padmax = 0
  let padmin = 0
  meas tran padmax max v(in) from=26.4u to=27u > /dev/null
  meas tran padmin min v(in) from=26.4u to=27u > /dev/null
  let padswing = padmax - padmin
  if padswing < 0.1
    echo overload: the trial burst puts only $&padswing Vpp on the pad
    quit 1
  end
  let highpeak = $high_guess * $pad_target / padswing
  echo overload: trial pad swing $&padswing Vpp, high burst $&highpeak V

  * run the high burst
  alterparam burst_peak = $&highpeak
  reset
  echo overload: range $range, high burst from 26 to 28 us
  tran 1n 42u 18u 3.9n uic
  let vpad = v(in)
  let vload = v(vddx) - v(outl)
  let burst = v(envelope) > 0
  if $range = 0
    wrdata overload_r50_high.dat vpad vload burst
  else
    wrdata overload_r200_high.dat vpad vload burst
  end
end
.endc
.end
