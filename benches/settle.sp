KOTAR range change during a 5 MHz tone
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc

* Drive the pad from 100 ohm, between the two matches, so the amplitude
* steps at each range change. 30 mV gives 200 mVpp at the load in the 50 ohm
* range and about 400 mVpp in the 200 ohm range.
.param tone_peak = 30m

* ramp the supplies
vdd vddx 0 pwl(0 0 10u {vdd})
vdvdd dvddx 0 pwl(0 0 10u {dvdd})

* toggle the range at 40, 44 and 46 us, and return to the 50 ohm range at 62 us
vrange rangesrc 0 pwl(0 0 40u 0 40.001u {dvdd} 44u {dvdd} 44.001u 0 46u 0 46.001u {dvdd}
+ 62u {dvdd} 62.001u 0)

* Power down from 48 to 50 us in the 200 ohm range, because that leaves the
* switched capacitor's plate charged for the change at 62 us.
vpd pdsrc 0 pwl(0 0 48u 0 48.001u {dvdd} 50u {dvdd} 50.001u 0)

* tone from 30 us through 100 ohm and 10 nF
vtone tone 0 dc 0 sin(0 {tone_peak} 5meg 30u)
rsource tone coupled 100
csource coupled pin 10n

xdut in out iref range pd vdd dvdd vss kotar

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vddx) v(outl) v(rangex) v(pdx)

* record from 2 us before the first change
tran 1n 66u 38u 3.9n uic
let vload = v(vddx) - v(outl)
let rangex = v(rangex)
let pdx = v(pdx)
wrdata settle.dat vload rangex pdx
.endc
.end
