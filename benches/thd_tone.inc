* kotar 5 MHz tone through either transducer
* The deck picks the range and sizes the tone with alterparam high_range and
* tone_peak. The thd and thd_sweep benches both include it.

* select the range, 0 for the 50 ohm match and 1 for the 200 ohm match
.param high_range = 0

* start the tone, its amplitude set by the control block
.param tone_start = 30u
.param tone_peak = 0

* ramp the supplies
vdd vddx 0 pwl(0 0 10u {vdd})
vdvdd dvddx 0 pwl(0 0 10u {dvdd})

* set the range and keep the amplifier powered
vrange rangesrc 0 {high_range * dvdd}
vpd pdsrc 0 0

* apply the tone
vecho echo 0 dc 0 sin(0 {tone_peak} 5meg {tone_start})

* connect the cable-fed 50 ohm transducer, or cut it off through 1 Gohm
x50 port50 echo bvd50
xcable port50 end50 coax100cm
rlink50 end50 pin {high_range ? 1g : 1m}

* connect the direct 200 ohm transducer, or cut it off through 1 Gohm
x200 port200 echo bvd200
rlink200 port200 pin {high_range ? 1m : 1g}

xdut in out iref range pd vdd dvdd vss kotar
