KOTAR loop stability
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc

* the amplifier with Tian probes at B and at the servo output
.subckt kotar_probe in out iref range pd vdd dvdd vss
xloop in out iref range pd vdd dvdd vss bs b vpfs vpf kotar_loop
vt b bs dc 0 ac 0
it 0 b dc 0 ac 0
vtb vpf vpfs dc 0 ac 0
itb 0 vpf dc 0 ac 0
.ends kotar_probe

* supplies and controls
vdd vddx 0 {vdd}
vdvdd dvddx 0 {dvdd}
.param rangesel=0
vrange rangesrc 0 {rangesel * dvdd}
vpd pdsrc 0 0

* source cases, each joined to pin through its own selector
* The reference resistor is AC coupled by 10 nF, because the transient
* operating point must charge it.
.param sref=1e12 s05=1e12 s10=1e12 s15=1e12 s200=1e12 rsource=50 ccouple=10n
rsrc 0 srcr r={rsource}
csrc srcr nref {ccouple}
rselref nref pin {sref}
xtx05 t05 0 bvd50
xline05 t05 l05 coax50cm
rsel05 l05 pin {s05}
xtx10 t10 0 bvd50
xline10 t10 l10 coax100cm
rsel10 l10 pin {s10}
xtx15 t15 0 bvd50
xline15 t15 l15 coax150cm
rsel15 l15 pin {s15}
xtx200 t200 0 bvd200
rsel200 t200 pin {s200}

xdut in out iref range pd vdd dvdd vss kotar_probe
.include $ROOT/benches/nodeset.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Newton first, then a 300 us transient where it fails
optran 1 1 1 50n 300u 0
save v(xdut.b) i(v.xdut.vt) v(xdut.vpf) i(v.xdut.vtb) v(in) v(vdd) v(xdut.xloop.xgain.sl)

* live operating point: Q1's 2.9 mA across its 104 ohm load, X one Vbe above E
set q1_drop_min = 0.15
set q1_drop_max = 0.5
set x_min = 0.6
set x_max = 1.1

* signal loop at B for every source case, from 100 Hz, below the servo's
* crossover, where the servo and the Miller capacitor both integrate
foreach k 1 2 3 4 5 6 7 8
  alterparam sref=1e12
  alterparam s05=1e12
  alterparam s10=1e12
  alterparam s15=1e12
  alterparam s200=1e12
  alterparam rangesel=0
  alterparam rsource=50
  if $k > 5
    alterparam rangesel=1
    alterparam rsource=200
  end
  if $k = 1
    set name = r50_ref
    alterparam sref=1e-3
  end
  if $k = 2
    set name = r50_open
  end
  if $k = 3
    set name = r50_tx05
    alterparam s05=1e-3
  end
  if $k = 4
    set name = r50_tx10
    alterparam s10=1e-3
  end
  if $k = 5
    set name = r50_tx15
    alterparam s15=1e-3
  end
  if $k = 6
    set name = r200_ref
    alterparam sref=1e-3
  end
  if $k = 7
    set name = r200_open
  end
  if $k = 8
    set name = r200_tx
    alterparam s200=1e-3
  end
  reset

  * check the operating point, and write no data from a dead one
  op
  let q1_drop = v(vdd) - v(xdut.xloop.xgain.sl)
  let x_level = v(in)
  echo "loop $name: Q1 load drop $&q1_drop V, X $&x_level V"
  if q1_drop < $q1_drop_min | q1_drop > $q1_drop_max | x_level < $x_min | x_level > $x_max
    echo "loop $name: ERROR operating point is not alive, no data written"
  else
    alter @v.xdut.vt[acmag] = 1
    alter @i.xdut.it[acmag] = 0
    ac dec 40 100 3g
    set run1 = $curplot
    alter @v.xdut.vt[acmag] = 0
    alter @i.xdut.it[acmag] = 1
    ac dec 40 100 3g
    wrdata loop_{$name}.dat {$run1}.v(xdut.b) {$run1}.i(v.xdut.vt) v(xdut.b) i(v.xdut.vt)
  end
end

* bias loop at the servo output, 50 ohm range with the 1 m cable
alterparam sref=1e12
alterparam s05=1e12
alterparam s10=1e12
alterparam s15=1e12
alterparam s200=1e12
alterparam s10=1e-3
alterparam rangesel=0
alterparam rsource=50
reset
op
let q1_drop = v(vdd) - v(xdut.xloop.xgain.sl)
let x_level = v(in)
echo "loop bias: Q1 load drop $&q1_drop V, X $&x_level V"
if q1_drop < $q1_drop_min | q1_drop > $q1_drop_max | x_level < $x_min | x_level > $x_max
  echo "loop bias: ERROR operating point is not alive, no data written"
else
  alter @v.xdut.vtb[acmag] = 1
  alter @i.xdut.itb[acmag] = 0
  ac dec 20 1 100meg
  set run1 = $curplot
  alter @v.xdut.vtb[acmag] = 0
  alter @i.xdut.itb[acmag] = 1
  ac dec 20 1 100meg
  wrdata loop_bias.dat {$run1}.v(xdut.vpf) {$run1}.i(v.xdut.vtb) v(xdut.vpf) i(v.xdut.vtb)
end
.endc
.end
