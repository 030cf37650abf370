kotar idle power

.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc

* ramp the supplies from zero
vdd vddx 0 pwl(0 0 10u {vdd})
vdvdd dvddx 0 pwl(0 0 10u {dvdd})

* hold the 50 ohm range, powered up
vrange rangesrc 0 0
vpd pdsrc 0 0

* connect a silent 50 ohm transducer behind 1 m of cable
vecho echo 0 0
xtransducer port echo bvd50
xcable port pin coax100cm

xdut in out iref range pd vdd dvdd vss kotar

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save vdd#branch vdvdd#branch vddx dvddx

* settle, keeping 39 to 45 us for the average over 40 to 45 us
echo power: ramp and settle to 40 us
tran 1n 45u 39u 4n uic
let supply_power = -v(vddx) * i(vdd) - v(dvddx) * i(vdvdd)
let supply_current = -i(vdd)
wrdata power.dat supply_power supply_current
.endc
.end
