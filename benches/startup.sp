kotar start-up and power-down release

.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc

* ramp the supplies from zero in ramp seconds
.param ramp = 10u
vdd vddx 0 pwl(0 0 {ramp} {vdd})
vdvdd dvddx 0 pwl(0 0 {ramp} {dvdd})

* Drive PD high from 40 to 50 us, or with pdheld = 1 from the start until 40 us,
* or with pulsed = 0 never.
.param pdheld = 0
.param pulsed = 1
vpd pdsrc 0 pwl(0 {pdheld*dvdd} 40u {pdheld*dvdd} 40.001u {(1-pdheld)*dvdd*pulsed}
+ 50u {(1-pdheld)*dvdd*pulsed} 50.001u 0)

* hold the 50 ohm range
vrange rangesrc 0 0

* connect a silent 50 ohm transducer behind 1 m of cable
vecho echo 0 0
xtransducer port echo bvd50
xcable port pin coax100cm

xdut in out iref range pd vdd dvdd vss kotar

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save vdd#branch outl vddx pdx

* run the ramp with PD low, then the PD pulse
echo startup: run 1 of 4 with PD low on the ramp and high from 40 to 50 us
tran 1n 70u 0 4n uic
let idd = -i(vdd)
let vout = v(outl)
wrdata startup.dat idd vout vddx pdx

* run the ramp with PD held high, released at 40 us
echo startup: run 2 of 4 with PD high from the start until 40 us
alterparam pdheld = 1
reset
tran 1n 60u 0 4n uic
let idd = -i(vdd)
let vout = v(outl)
wrdata startup_pdramp.dat idd vout vddx pdx

* run a 1 us and a 100 us ramp with PD low
echo startup: run 3 of 4 with a 1 us ramp and PD low
alterparam pdheld = 0
alterparam pulsed = 0
alterparam ramp = 1u
reset
tran 1n 25u 0 4n uic
let idd = -i(vdd)
let vout = v(outl)
wrdata startup_ramp1us.dat idd vout vddx pdx

echo startup: run 4 of 4 with a 100 us ramp and PD low
alterparam ramp = 100u
reset
tran 1n 125u 0 4n uic
let idd = -i(vdd)
let vout = v(outl)
wrdata startup_ramp100us.dat idd vout vddx pdx
.endc
.end
