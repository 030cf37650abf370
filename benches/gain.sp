KOTAR gain and bandwidth
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc

* supplies and controls
vdd vddx 0 {vdd}
vdvdd dvddx 0 {dvdd}
.param rangesel=0 rsource=50 ccouple=10n
vrange rangesrc 0 {rangesel * dvdd}
vpd pdsrc 0 0

* reference resistor, AC coupled
* The gain is taken at the pad, so the coupling capacitor does not enter it.
* It is 10 nF, because a transient operating point must charge it.
vsrc src 0 dc 0 ac 1
rsrc src srcr r={rsource}
csrc srcr pin {ccouple}

xdut in out iref range pd vdd dvdd vss kotar
.include $ROOT/benches/nodeset.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Newton first, then a 300 us transient where it fails
optran 1 1 1 50n 300u 0
save v(in) v(outl) v(vdd) v(xdut.xloop.xgain.sl)

* live operating point: Q1's 2.9 mA across its 104 ohm load, X one Vbe above E
set q1_drop_min = 0.15
set q1_drop_max = 0.5
set x_min = 0.6
set x_max = 1.1

* 50 ohm range, from 5 MHz so that the reference is a point of the sweep
op
let q1_drop = v(vdd) - v(xdut.xloop.xgain.sl)
let x_level = v(in)
echo "gain r50: Q1 load drop $&q1_drop V, X $&x_level V"
if q1_drop < $q1_drop_min | q1_drop > $q1_drop_max | x_level < $x_min | x_level > $x_max
  echo "gain r50: ERROR operating point is not alive, no data written"
else
  ac dec 40 5meg 1g
  let vpad = v(in)
  let vload = -v(outl)
  wrdata gain_r50.dat vpad vload
end

* 200 ohm range
alterparam rangesel=1
alterparam rsource=200
reset
op
let q1_drop = v(vdd) - v(xdut.xloop.xgain.sl)
let x_level = v(in)
echo "gain r200: Q1 load drop $&q1_drop V, X $&x_level V"
if q1_drop < $q1_drop_min | q1_drop > $q1_drop_max | x_level < $x_min | x_level > $x_max
  echo "gain r200: ERROR operating point is not alive, no data written"
else
  ac dec 40 5meg 1g
  let vpad = v(in)
  let vload = -v(outl)
  wrdata gain_r200.dat vpad vload
end
.endc
.end
