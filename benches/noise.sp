KOTAR noise figure
.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc

* supplies and controls
vdd vddx 0 {vdd}
vdvdd dvddx 0 {dvdd}
.param rangesel=0 rsource=50 ccouple=10n
vrange rangesrc 0 {rangesel * dvdd}
vpd pdsrc 0 0

* reference resistor, AC coupled
* The source resistor is noiseless and the noise figure is formed against
* its 290 K noise by the post. The coupling is 10 nF (3 ohm at 5 MHz),
* because the transient operating point must charge it.
vsrc src 0 dc 0 ac 1
rsrc src srcr r={rsource} noisy=0
csrc srcr pin {ccouple}

xdut in out iref range pd vdd dvdd vss kotar
.include $ROOT/benches/nodeset.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Newton first, then a 300 us transient where it fails
optran 1 1 1 50n 300u 0

* live operating point: Q1's 2.9 mA across its 104 ohm load, X one Vbe above E
set q1_drop_min = 0.15
set q1_drop_max = 0.5
set x_min = 0.6
set x_max = 1.1

* both ranges, at every point of the band
* The 5 MHz point keeps the plain file names, which the model curves read.
foreach k 1 2
  if $k = 1
    set name = r50
  else
    set name = r200
    alterparam rangesel=1
    alterparam rsource=200
    reset
  end
  op
  let q1_drop = v(vdd) - v(xdut.xloop.xgain.sl)
  let x_level = v(in)
  echo "noise $name: Q1 load drop $&q1_drop V, X $&x_level V"
  if q1_drop < $q1_drop_min | q1_drop > $q1_drop_max | x_level < $x_min | x_level > $x_max
    echo "noise $name: ERROR operating point is not alive, no data written"
  else
    foreach point 1 2 5 10 20 40
      noise v(vddx, outl) vsrc lin 1 {$point}meg {$point}meg 1
      * the spectrum plot, with one line a noise generator, is the current one
      if $point = 5
        wrdata noise_{$name}.dat inoise_spectrum
        print all > noise_shares_{$name}.txt
      else
        wrdata noise_{$name}_{$point}mhz.dat inoise_spectrum
        print all > noise_shares_{$name}_{$point}mhz.txt
      end
    end
  end
end
.endc
.end
