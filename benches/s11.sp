KOTAR input match
* The leaves, for a configuration that lists only the core
.include $ROOT/cells/kotar_gain.sp
.include $ROOT/cells/kotar_output.sp
.include $ROOT/cells/kotar_bias.sp
.include $ROOT/cells/kotar_ctrl.sp
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc

* supplies and controls
vdd vddx 0 {vdd}
vdvdd dvddx 0 {dvdd}
.param rangesel=0 rsource=50 ccouple=10n
vrange rangesrc 0 {rangesel * dvdd}
vpd pdsrc 0 0

* reference resistor, AC coupled
* The port is at pin, so the coupling capacitor does not enter S11. It is
* 10 nF, because the transient operating point must charge it.
vsrc src 0 dc 0 ac 1
rsrc src srcr r={rsource} noisy=0
csrc srcr pin {ccouple}

xdut in out iref range pd vdd dvdd vss kotar
.include $ROOT/benches/nodeset.inc

.control
set num_threads=1
* Newton first, then a 300 us transient where it fails
optran 1 1 1 50n 300u 0
save v(pin) i(vsrc) v(in) v(vdd) v(xdut.xloop.xgain.sl)

* live operating point: Q1's 2.9 mA across its 104 ohm load, X one Vbe above E
set q1_drop_min = 0.15
set q1_drop_max = 0.5
set x_min = 0.6
set x_max = 1.1

* sweep the 50 ohm range
op
let q1_drop = v(vdd) - v(xdut.xloop.xgain.sl)
let x_level = v(in)
echo "s11 r50: Q1 load drop $&q1_drop V, X $&x_level V"
if q1_drop < $q1_drop_min | q1_drop > $q1_drop_max | x_level < $x_min | x_level > $x_max
  echo "s11 r50: ERROR operating point is not alive, no figure"
else
  * the sweep is the band, so the worst point includes both ends
  ac dec 40 1meg 40meg
  let zin = v(pin) / (-i(vsrc))
  let s11 = db((zin - 50) / (zin + 50))
  let s11_r50 = 100
  meas ac s11_r50 max s11 > /dev/null
  echo "s11_max_r50_db = $&s11_r50"
end

* sweep the 200 ohm range
alterparam rangesel=1
alterparam rsource=200
reset
op
let q1_drop = v(vdd) - v(xdut.xloop.xgain.sl)
let x_level = v(in)
echo "s11 r200: Q1 load drop $&q1_drop V, X $&x_level V"
if q1_drop < $q1_drop_min | q1_drop > $q1_drop_max | x_level < $x_min | x_level > $x_max
  echo "s11 r200: ERROR operating point is not alive, no figure"
else
  * the sweep is the band, so the worst point includes both ends
  ac dec 40 1meg 40meg
  let zin = v(pin) / (-i(vsrc))
  let s11 = db((zin - 200) / (zin + 200))
  let s11_r200 = 100
  meas ac s11_r200 max s11 > /dev/null
  echo "s11_max_r200_db = $&s11_r200"
end
.endc
.end
