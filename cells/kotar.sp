* kotar top
.subckt kotar_loop in out iref range pd vdd dvdd vss bs bl vpfs vpfl
xcore in e d c2 vg2 mrg vss kotar_core
xgain c2 bs vpl vn2 pdh pdbh vdd vss kotar_gain
xout bl e d out sense vgc vpfl vgm4 pdbh vdd vss kotar_output
xbias iref sense bs c2 vpl vn2 vg2 vgc vgm4 vpfs pdh pdbh vss vdd vss kotar_bias
xctrl range pd mrg pdh pdbh dvdd vdd vss kotar_ctrl

* estimated loads of the runs between blocks
* The core's own wiring comes from its extracted layout, so none is estimated here.
cwin in vss 60f
cwe e vss 80f
cwd d vss 40f
cwc2 c2 vss 30f
cwb bs vss 30f
cwout out vss 60f
cwsense sense vss 40f
.ends kotar_loop

* the amplifier, with the loop probes closed
.subckt kotar in out iref range pd vdd dvdd vss
xloop in out iref range pd vdd dvdd vss b b vpf vpf kotar_loop
.ends kotar
