* kotar bias and servo
.subckt kotar_bias iref sense b c2 vpl vn2 vg2 vgc vgm4 vpf pdh pdbh hold vdd vss

* reference diode, stays on in power-down to hold the servo preset
xrr vdd sr vss rppd w=1u l=23u
xmr iref iref sr vdd sg13_lv_pmos w=4.6u l=0.5u

* filtered load gate line, 140 kHz
* The line stays biased in power-down, where the clamp on c2 leaves the
* stage 1 load without current. The load draws charge from the line as it
* turns on at the loop's start, so the filter is bypassed to the IREF diode
* until about 0.5 us later. Through the filter alone the line stayed about
* 12 mV low for 2 us.
xrfl iref vpl vss rhigh w=1u l=44u
xcfl vdd vpl cap_cmim w=80u l=80u
xcfl2 vdd vpl cap_cmim w=80u l=80u
xmfln vpl plgb iref vss sg13_hv_nmos w=20u l=0.45u ng=2
xmflp vpl plgd iref vdd sg13_hv_pmos w=40u l=0.45u ng=4

* 50 uA copies, each under an HV cascode that opens in power-down
* The copies stay biased and their cascodes open instead, so that no LV
* drain falls 1.8 V below its source.
xra vdd sa vss rppd w=1u l=23u
xma da vpl sa vdd sg13_lv_pmos w=4.6u l=0.5u
xmca vn2 pdh da vdd sg13_hv_pmos w=4u l=0.45u
xrb vdd sb vss rppd w=1u l=23u
xmb db vpl sb vdd sg13_lv_pmos w=4.6u l=0.5u
xmcb vg2 pdh db vdd sg13_hv_pmos w=4u l=0.45u

* NMOS reference, 1/7 of the stage 2 sink
xmn2 vn2 vn2 vss vss sg13_hv_nmos w=5.7u l=2u

* Q1 cascode gate, c1 0.75 V above VSS
xrg2 ng2 vss vss rppd w=1u l=57u
xmg2 vg2 vg2 ng2 vss sg13_hv_nmos w=4u l=0.45u

* output cascode gate, replica of E + I Re + Vbe + Vgs at 1/6 current
* The NMOS diode runs 13 times denser than the cascodes. Its excess gate
* drive rises with temperature and cancels the fall of the replica Vbe, so
* the collectors sit about 0.9 V above their emitters at every corner.
* Self-heating is off in the replica diodes because their thermal node
* stalls the operating point, and at 40 uW they heat by under 1 K.
xrre3 qre3 vss vss rhigh w=1u l=1.7u
xrre2 qre2 qre3 vss rppd w=1u l=10.3u
xrre qre qre2 vss rppd w=1u l=25.4u
xqr qr qr qre vss npn13G2 Nx=1 selft=0
xmgc gcr gcr qr vss sg13_lv_nmos w=2u l=0.5u

* replica current, 50 uA from a low-headroom mirror of the preset sink
* The copy has 0.13 V at the slow corner, so both PMOS devices run in weak
* inversion and long. The resistor matches the NMOS copy's drain to its diode.
xmcn gn dp vss vss sg13_hv_nmos w=2u l=4u
xrcn gr gn vss rhigh w=1u l=44u
xmcd gr gr vdd vdd sg13_lv_pmos w=64u l=4u ng=8
xmc gcr gr vdd vdd sg13_lv_pmos w=256u l=4u ng=32

* power-down level, 0.28 V lower
* The switch gate is pulled to VDD in power-down and follows VDD up on a
* ramp. It is discharged once the loop has started, so the cascode gates
* reach their working level only when the output units carry their current.
* The 2.5 uA bleed is a fallback for a start that the detector misses.
* The pull-up is wide so that the gates drop with the units at PD entry. A
* 2 um pull-up left Q3B at 1.55 V Vce at slow_cold.
xmre qre2 gre vss vss sg13_hv_nmos w=10u l=0.45u
xmgru gre pdbh vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmgs gre dp vss vss sg13_hv_nmos w=1u l=10u
xcgre1 vdd gre cap_cmim w=80u l=80u
xcgre2 vdd gre cap_cmim w=80u l=80u

* loop start detector, run high once c2 leaves VDD
xmrun run c2 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmruns run vn2 vss vss sg13_hv_nmos w=0.57u l=2u
xmrunc run pdh vss vss sg13_hv_nmos w=1u l=0.45u
xmgrd gre run grd vss sg13_hv_nmos w=8u l=0.45u
xmgrs grd vn2 vss vss sg13_hv_nmos w=45.6u l=2u ng=8

* ready, low in power-down and until the loop has started
xmyp ready gre vdd vdd sg13_hv_pmos w=1u l=0.45u
xmyn ready gre vss vss sg13_hv_nmos w=1u l=0.45u

* bypass release, about 0.5 us after ready
xmplp plg gre vdd vdd sg13_hv_pmos w=0.5u l=20u
xmpln plg gre vss vss sg13_hv_nmos w=1u l=0.45u
xcpl plg vss cap_cmim w=20u l=20u
xmpbp plgb plg vdd vdd sg13_hv_pmos w=1u l=0.45u
xmpbn plgb plg vss vss sg13_hv_nmos w=1u l=0.45u
xmpdp plgd plgb vdd vdd sg13_hv_pmos w=1u l=0.45u
xmpdn plgd plgb vss vss sg13_hv_nmos w=1u l=0.45u

* cascode gate filter, 0.12 us, bypassed in power-down
xrgc gcr vgc vss rhigh w=1u l=37u
xcgc vgc vss cap_cmim w=40u l=40u
xmgcb vgc pdbh gcr vdd sg13_hv_pmos w=4u l=0.45u

* output units trickle at 10 uA in power-down
* The follower also keeps B at or above the trickle level while the loop
* starts, so no unit sits at zero current under a biased cascode. It is
* cut in power-down, where the switch alone holds B. The capacitor on its
* gate takes the kick of its drain at a release.
xrt vdd st vss rppd w=1u l=116u
xmt dt iref st vdd sg13_lv_pmos w=0.92u l=0.5u
xmct gt vss dt vdd sg13_hv_pmos w=4u l=0.45u
xmgt gt gt bt vss sg13_hv_nmos w=4u l=0.45u
xcgt gt vss cap_cmim w=36u l=36u
xqt bt bt rt vss npn13G2 Nx=1 selft=0
xrtt rt vss vss rppd w=1u l=6.15u
xmft dft gt b vss sg13_hv_nmos w=100u l=0.45u ng=10
xmfs dft pdh vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2

* B to the trickle level on entry
* c2 steps to VDD within a few ns of PD and, once M5 is off, drives B up
* through the Miller capacitor, which kicked the load to 0.81 V. The PMOS
* pulls B onto the 10 pF trickle node first. At slow_cold the NMOS alone
* has about 0.15 V of overdrive once that node has risen.
xmbt b pdh bt vss sg13_hv_nmos w=4u l=0.45u
xmbtp b pdbh bt vdd sg13_hv_pmos w=20u l=0.45u ng=2
xcbt bt vss cap_cmim w=80u l=80u

* M4 gate, F held 0.6 V below VDD, filtered at 170 kHz
xrm4 vdd sm4 vss rppd w=1u l=46u
xmm4 gm4 gm4 sm4 vdd sg13_hv_pmos w=40u l=0.45u ng=4
xmm4s gm4 vn2 vss vss sg13_hv_nmos w=5.7u l=2u
xrgm4 gm4 vgm4 vss rhigh w=1u l=74u
xcgm4 vdd vgm4 cap_cmim w=80u l=80u

* servo: 100 ohm sense against 2.4 kohm with 50 uA, integrated on vpf
xrsn vdd sense vss rppd w=10u l=3.6u
xrref vdd ref vss rppd w=1u l=9u
* The reference is cut until the loop has started, so that the servo sees
* no error while the units sit at their trickle. The switch sits at the
* drain, because at the source it moved the setpoint by 10%.
xmrefe ref gre refd vdd sg13_hv_pmos w=4u l=0.45u
xmrefs refd vn2 vss vss sg13_hv_nmos w=5.7u l=2u
xmsa gs gs sa1 vdd sg13_lv_pmos w=2u l=1u
xmsad sa1 vss sense vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmsas gs vn2 sa2 vss sg13_hv_nmos w=0.5u l=2u
xmsasd sa2 vdd vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xmsb vpf gs sb1 vdd sg13_lv_pmos w=2u l=1u
xmhu sb1 hold ref vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmsbs vpf vn2 sb2 vss sg13_hv_nmos w=0.5u l=2u
xmhd sb2 holdb vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* servo hold, both branches cut at their sources while hold is high
* The switches sit at the sources, where they have full gate drive, and the
* diode side carries always-on copies of them, so the pair stays balanced.
xmhip holdb hold vdd vdd sg13_hv_pmos w=1u l=0.45u
xmhin holdb hold vss vss sg13_hv_nmos w=1u l=0.45u
xci1 vdd vpf cap_cmim w=80u l=80u
xci2 vdd vpf cap_cmim w=80u l=80u
xci3 vdd vpf cap_cmim w=80u l=80u
xci4 vdd vpf cap_cmim w=80u l=80u

* servo preset, fold source replica at 1/200
* The long NMOS diode lifts the LV copy's drain, to keep its drain-source
* voltage under 1.1 V at the fast corner.
xmpc dp iref sp vdd sg13_lv_pmos w=1.15u l=0.5u
xrpc vdd sp vss rppd w=1u l=92u
xmpn dp dp vss vss sg13_hv_nmos w=2u l=4u
xmps vpr dp vss vss sg13_hv_nmos w=2u l=4u
xrpr vdd spr vss rppd w=1u l=62u
xmpr vpr vpr spr vdd sg13_lv_pmos w=2.3u l=0.5u
* The preset holds until the loop has started, not only in power-down.
xmph vpf ready vpr vdd sg13_hv_pmos w=4u l=0.45u

* power-down clamps
xpd3 vn2 pdh vss vss sg13_hv_nmos w=2u l=0.45u
xpd4 vg2 pdh vss vss sg13_hv_nmos w=2u l=0.45u

* supply decoupling, 20 ohm in each unit damps the bond-wire resonance
xcd1 vdd dd1 cap_cmim w=80u l=80u
xrd1 dd1 vss vss rppd w=10u l=0.5u
xcd2 vdd dd2 cap_cmim w=80u l=80u
xrd2 dd2 vss vss rppd w=10u l=0.5u
xcd3 vdd dd3 cap_cmim w=80u l=80u
xrd3 dd3 vss vss rppd w=10u l=0.5u
xcd4 vdd dd4 cap_cmim w=80u l=80u
xrd4 dd4 vss vss rppd w=10u l=0.5u
.ends kotar_bias
