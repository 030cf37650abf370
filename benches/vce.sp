kotar npn collector-emitter and LV device stress

.include $ROOT/cells/kotar.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/transducer.inc

* Every phase is in one run because the post-processing reads a single file.
* The supplies ramp down from 58 us and up again from 64 us for the ramp with
* PD high.
vdd vddx 0 pwl(0 0 10u {vdd} 58u {vdd} 63u 0 64u 0 74u {vdd})
vdvdd dvddx 0 pwl(0 0 10u {dvdd} 58u {dvdd} 63u 0 64u 0 74u {dvdd})

* Pulse PD from 30 to 35 us, then hold it high from 63.5 us until 80 us. The
* control edges take 10 ns, because a faster edge rings the pad and lifts the
* DVDD-domain gates above DVDD.
vpd pdsrc 0 pwl(0 0 30u 0 30.01u {dvdd} 35u {dvdd} 35.01u 0 63.5u 0 63.51u {dvdd}
+ 80u {dvdd} 80.01u 0)

* switch to the 200 ohm range at 51.5 us
vrange rangesrc 0 pwl(0 0 51.5u 0 51.51u {dvdd})

* Start the first tone 11 us after the PD release, past the 10 us settling
* allowance. Each 5 us tone has 400 ns linear edges, to avoid ringing the
* cable. The control block sizes both amplitudes for 500 mVpp on the load at
* the corner being run, from guesses that give that at tt.
.param amp50 = 0
.param amp200 = 0
.func envelope(start, stop) {max(0, min(1, min(time - start, stop - time) / 400n))}
bsource50 echo50 0 v = {amp50} * sin(2 * pi * 5e6 * time) * envelope(46u, 51u)
bsource200 echo200 0 v = {amp200} * sin(2 * pi * 5e6 * time) * envelope(52.5u, 57.5u)

* flag the flat part of each tone
btone tone 0 v = max(envelope(46u, 51u), envelope(52.5u, 57.5u)) >= 1 ? 1 : 0

* place the 50 ohm transducer behind 1 m of cable and the 200 ohm one
xtransducer50 port50 echo50 bvd50
xcable port50 cable50 coax100cm
xtransducer200 port200 echo200 bvd200

* Connect the source that matches the range drive. The 10 kohm keeps the
* idle 200 ohm transducer charged to the input bias, to avoid a kick at the
* change-over.
.model closedlow sw vt=-0.5 ron=0.01 roff=1g
.model closedhigh sw vt=0.5 ron=0.01 roff=1g
s50 cable50 pin 0 rangesrc closedlow
s200 port200 pin rangesrc 0 closedhigh
rprecharge port200 pin 10k

xdut in out iref range pd vdd dvdd vss kotar

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save tone
save xdut.xloop.xcore.c1 xdut.xloop.e
save xdut.xloop.xout.c3a1 xdut.xloop.xout.c3a2 xdut.xloop.xout.c3a3 xdut.xloop.xout.c3a4
save xdut.xloop.xout.c3b1 xdut.xloop.xout.c3b2 xdut.xloop.xout.c3b3 xdut.xloop.xout.c3b4
save xdut.xloop.xout.c5
save xdut.xloop.xout.r3a1 xdut.xloop.xout.r3a2 xdut.xloop.xout.r3a3 xdut.xloop.xout.r3a4
save xdut.xloop.xout.r3b1 xdut.xloop.xout.r3b2 xdut.xloop.xout.r3b3 xdut.xloop.xout.r3b4
save xdut.xloop.xout.r5
save xdut.xloop.xbias.qr xdut.xloop.xbias.qre xdut.xloop.xbias.bt xdut.xloop.xbias.rt
save dvdd iref out pd range vdd vss xdut.vpf xdut.xloop.c2 xdut.xloop.sense xdut.xloop.vpl
+ xdut.xloop.xbias.da xdut.xloop.xbias.db xdut.xloop.xbias.dp xdut.xloop.xbias.dt
+ xdut.xloop.xbias.gcr xdut.xloop.xbias.gr xdut.xloop.xbias.gs xdut.xloop.xbias.qr
+ xdut.xloop.xbias.ref xdut.xloop.xbias.sa xdut.xloop.xbias.sa1 xdut.xloop.xbias.sb xdut.xloop.xbias.sb1 xdut.xloop.xbias.sp
+ xdut.xloop.xbias.spr xdut.xloop.xbias.sr xdut.xloop.xbias.st xdut.xloop.xbias.vpr
+ xdut.xloop.xctrl.pdb xdut.xloop.xctrl.rangeb xdut.xloop.xgain.sl xdut.xloop.xout.c3a1
+ xdut.xloop.xout.c3a2 xdut.xloop.xout.c3a3 xdut.xloop.xout.c3a4 xdut.xloop.xout.c3b1
+ xdut.xloop.xout.c3b2 xdut.xloop.xout.c3b3 xdut.xloop.xout.c3b4 xdut.xloop.xout.c5
+ xdut.xloop.xout.f xdut.xloop.xout.ga xdut.xloop.xout.gb xdut.xloop.xout.sf

save vddx outl

* size both tones from the load swing over the flat part of each
set guess50 = 0.0543
set guess200 = 0.0539
alterparam amp50 = $guess50
alterparam amp200 = $guess200
reset
echo vce: sizing run up to the end of the second tone
tran 1n 58u 45u 4n uic
let vload = v(vddx) - v(outl)
let pp50 = 0
let pp200 = 0
meas tran pp50 pp vload from=47u to=50u > /dev/null
meas tran pp200 pp vload from=53.5u to=56.5u > /dev/null
if pp50 < 0.2
  echo vce: the 50 ohm sizing tone gives only $&pp50 Vpp on the load
  quit 1
end
if pp200 < 0.2
  echo vce: the 200 ohm sizing tone gives only $&pp200 Vpp on the load
  quit 1
end
let sized50 = $guess50 * 0.5 / pp50
let sized200 = $guess200 * 0.5 / pp200
echo vce: sizing gave $&pp50 and $&pp200 Vpp, tones of $&sized50 and $&sized200 V
alterparam amp50 = $&sized50
alterparam amp200 = $&sized200
reset

echo vce: ramp and PD pulse then tones in both ranges then a power cycle with PD high
tran 1n 86u 0 4n uic

* take Vce of the input devices, which share c1 and e
let vce_q1a = v(xdut.xloop.xcore.c1) - v(xdut.xloop.e)
let vce_q1b = v(xdut.xloop.xcore.c1) - v(xdut.xloop.e)
let vce_q1c = v(xdut.xloop.xcore.c1) - v(xdut.xloop.e)
let vce_q1d = v(xdut.xloop.xcore.c1) - v(xdut.xloop.e)

* take Vce of the output units
let vce_q3a1 = v(xdut.xloop.xout.c3a1) - v(xdut.xloop.xout.r3a1)
let vce_q3a2 = v(xdut.xloop.xout.c3a2) - v(xdut.xloop.xout.r3a2)
let vce_q3a3 = v(xdut.xloop.xout.c3a3) - v(xdut.xloop.xout.r3a3)
let vce_q3a4 = v(xdut.xloop.xout.c3a4) - v(xdut.xloop.xout.r3a4)
let vce_q3b1 = v(xdut.xloop.xout.c3b1) - v(xdut.xloop.xout.r3b1)
let vce_q3b2 = v(xdut.xloop.xout.c3b2) - v(xdut.xloop.xout.r3b2)
let vce_q3b3 = v(xdut.xloop.xout.c3b3) - v(xdut.xloop.xout.r3b3)
let vce_q3b4 = v(xdut.xloop.xout.c3b4) - v(xdut.xloop.xout.r3b4)
let vce_q5 = v(xdut.xloop.xout.c5) - v(xdut.xloop.xout.r5)

* take Vce of the bias replicas
let vce_qr = v(xdut.xloop.xbias.qr) - v(xdut.xloop.xbias.qre)
let vce_qt = v(xdut.xloop.xbias.bt) - v(xdut.xloop.xbias.rt)

wrdata vce.dat vce_q1a vce_q1b vce_q1c vce_q1d vce_q3a1 vce_q3a2 vce_q3a3 vce_q3a4
+ vce_q3b1 vce_q3b2 vce_q3b3 vce_q3b4 vce_q5 vce_qr vce_qt tone

* take the voltages of the stage 1 load
let vds_gain_ml = v(xdut.xloop.c2) - v(xdut.xloop.xgain.sl)
let vgs_gain_ml = v(xdut.xloop.vpl) - v(xdut.xloop.xgain.sl)
let vgd_gain_ml = v(xdut.xloop.vpl) - v(xdut.xloop.c2)

* take the voltages of the output cascodes and fold source
let vds_out_mc3a1 = v(xdut.xloop.xout.f) - v(xdut.xloop.xout.c3a1)
let vgs_out_mc3a1 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.c3a1)
let vgd_out_mc3a1 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.f)
let vds_out_mc3a2 = v(xdut.xloop.xout.f) - v(xdut.xloop.xout.c3a2)
let vgs_out_mc3a2 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.c3a2)
let vgd_out_mc3a2 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.f)
let vds_out_mc3a3 = v(xdut.xloop.xout.f) - v(xdut.xloop.xout.c3a3)
let vgs_out_mc3a3 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.c3a3)
let vgd_out_mc3a3 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.f)
let vds_out_mc3a4 = v(xdut.xloop.xout.f) - v(xdut.xloop.xout.c3a4)
let vgs_out_mc3a4 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.c3a4)
let vgd_out_mc3a4 = v(xdut.xloop.xout.ga) - v(xdut.xloop.xout.f)
let vds_out_mc3b1 = v(xdut.xloop.sense) - v(xdut.xloop.xout.c3b1)
let vgs_out_mc3b1 = v(xdut.xloop.xout.gb) - v(xdut.xloop.xout.c3b1)
let vgd_out_mc3b1 = v(xdut.xloop.xout.gb) - v(xdut.xloop.sense)
let vds_out_mc3b2 = v(xdut.xloop.sense) - v(xdut.xloop.xout.c3b2)
let vgs_out_mc3b2 = v(xdut.xloop.xout.gb) - v(xdut.xloop.xout.c3b2)
let vgd_out_mc3b2 = v(xdut.xloop.xout.gb) - v(xdut.xloop.sense)
let vds_out_mc3b3 = v(xdut.xloop.sense) - v(xdut.xloop.xout.c3b3)
let vgs_out_mc3b3 = v(xdut.xloop.xout.gb) - v(xdut.xloop.xout.c3b3)
let vgd_out_mc3b3 = v(xdut.xloop.xout.gb) - v(xdut.xloop.sense)
let vds_out_mc3b4 = v(xdut.xloop.sense) - v(xdut.xloop.xout.c3b4)
let vgs_out_mc3b4 = v(xdut.xloop.xout.gb) - v(xdut.xloop.xout.c3b4)
let vgd_out_mc3b4 = v(xdut.xloop.xout.gb) - v(xdut.xloop.sense)
let vds_out_mc5 = v(out) - v(xdut.xloop.xout.c5)
let vgs_out_mc5 = v(xdut.xloop.xout.gb) - v(xdut.xloop.xout.c5)
let vgd_out_mc5 = v(xdut.xloop.xout.gb) - v(out)
let vds_out_mf = v(xdut.xloop.xout.f) - v(xdut.xloop.xout.sf)
let vgs_out_mf = v(xdut.vpf) - v(xdut.xloop.xout.sf)
let vgd_out_mf = v(xdut.vpf) - v(xdut.xloop.xout.f)

* take the voltages of the bias and servo
let vds_bias_mr = v(iref) - v(xdut.xloop.xbias.sr)
let vgs_bias_mr = v(iref) - v(xdut.xloop.xbias.sr)
let vgd_bias_mr = v(iref) - v(iref)
let vds_bias_ma = v(xdut.xloop.xbias.da) - v(xdut.xloop.xbias.sa)
let vgs_bias_ma = v(xdut.xloop.vpl) - v(xdut.xloop.xbias.sa)
let vgd_bias_ma = v(xdut.xloop.vpl) - v(xdut.xloop.xbias.da)
let vds_bias_mb = v(xdut.xloop.xbias.db) - v(xdut.xloop.xbias.sb)
let vgs_bias_mb = v(xdut.xloop.vpl) - v(xdut.xloop.xbias.sb)
let vgd_bias_mb = v(xdut.xloop.vpl) - v(xdut.xloop.xbias.db)
let vds_bias_mgc = v(xdut.xloop.xbias.gcr) - v(xdut.xloop.xbias.qr)
let vgs_bias_mgc = v(xdut.xloop.xbias.gcr) - v(xdut.xloop.xbias.qr)
let vgd_bias_mgc = v(xdut.xloop.xbias.gcr) - v(xdut.xloop.xbias.gcr)
let vds_bias_mcd = v(xdut.xloop.xbias.gr) - v(vdd)
let vgs_bias_mcd = v(xdut.xloop.xbias.gr) - v(vdd)
let vgd_bias_mcd = v(xdut.xloop.xbias.gr) - v(xdut.xloop.xbias.gr)
let vds_bias_mc = v(xdut.xloop.xbias.gcr) - v(vdd)
let vgs_bias_mc = v(xdut.xloop.xbias.gr) - v(vdd)
let vgd_bias_mc = v(xdut.xloop.xbias.gr) - v(xdut.xloop.xbias.gcr)
let vds_bias_mt = v(xdut.xloop.xbias.dt) - v(xdut.xloop.xbias.st)
let vgs_bias_mt = v(iref) - v(xdut.xloop.xbias.st)
let vgd_bias_mt = v(iref) - v(xdut.xloop.xbias.dt)
let vds_bias_msa = v(xdut.xloop.xbias.gs) - v(xdut.xloop.xbias.sa1)
let vgs_bias_msa = v(xdut.xloop.xbias.gs) - v(xdut.xloop.xbias.sa1)
let vgd_bias_msa = v(xdut.xloop.xbias.gs) - v(xdut.xloop.xbias.gs)
let vds_bias_msb = v(xdut.vpf) - v(xdut.xloop.xbias.sb1)
let vgs_bias_msb = v(xdut.xloop.xbias.gs) - v(xdut.xloop.xbias.sb1)
let vgd_bias_msb = v(xdut.xloop.xbias.gs) - v(xdut.vpf)
let vds_bias_mpc = v(xdut.xloop.xbias.dp) - v(xdut.xloop.xbias.sp)
let vgs_bias_mpc = v(iref) - v(xdut.xloop.xbias.sp)
let vgd_bias_mpc = v(iref) - v(xdut.xloop.xbias.dp)
let vds_bias_mpr = v(xdut.xloop.xbias.vpr) - v(xdut.xloop.xbias.spr)
let vgs_bias_mpr = v(xdut.xloop.xbias.vpr) - v(xdut.xloop.xbias.spr)
let vgd_bias_mpr = v(xdut.xloop.xbias.vpr) - v(xdut.xloop.xbias.vpr)

* take the voltages of the level shifter inputs

wrdata mos.dat vds_gain_ml vgs_gain_ml vgd_gain_ml vds_out_mc3a1 vgs_out_mc3a1 vgd_out_mc3a1
+ vds_out_mc3a2 vgs_out_mc3a2 vgd_out_mc3a2 vds_out_mc3a3 vgs_out_mc3a3 vgd_out_mc3a3
+ vds_out_mc3a4 vgs_out_mc3a4 vgd_out_mc3a4 vds_out_mc3b1 vgs_out_mc3b1 vgd_out_mc3b1
+ vds_out_mc3b2 vgs_out_mc3b2 vgd_out_mc3b2 vds_out_mc3b3 vgs_out_mc3b3 vgd_out_mc3b3
+ vds_out_mc3b4 vgs_out_mc3b4 vgd_out_mc3b4 vds_out_mc5 vgs_out_mc5 vgd_out_mc5 vds_out_mf
+ vgs_out_mf vgd_out_mf vds_bias_mr vgs_bias_mr vgd_bias_mr vds_bias_ma vgs_bias_ma vgd_bias_ma
+ vds_bias_mb vgs_bias_mb vgd_bias_mb vds_bias_mgc vgs_bias_mgc vgd_bias_mgc vds_bias_mcd
+ vgs_bias_mcd vgd_bias_mcd vds_bias_mc vgs_bias_mc vgd_bias_mc vds_bias_mt vgs_bias_mt
+ vgd_bias_mt vds_bias_msa vgs_bias_msa vgd_bias_msa vds_bias_msb vgs_bias_msb vgd_bias_msb
+ vds_bias_mpc vgs_bias_mpc vgd_bias_mpc vds_bias_mpr vgs_bias_mpr vgd_bias_mpr
+
+
.endc
.end
