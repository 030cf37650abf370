KOTAR design review
===================

The plan was checked before design work against the specification alone,
by working concrete cases through it by hand: headroom, range, stability and
start-up at the worst corner, with real loads and parasitics. Each row below
is a failing case found that way, how the design answers it, and the run that
covers it. Rows 11 to 13 come from a second pass over the plan. Rows 14 to 22
come from the first circuit: its netlists and the waveforms of every bench at
every corner were read, the noise was broken down by device, independent decks
were run against it, and slips were planted in a copy of the measurement code
to see which ones its tests missed. Each suspected cause was then confirmed by
one controlled change in a scratch copy. Rows 23 to 26 come from drawing
the core, its DRC, its LVS and the benches on its extracted netlist. Row 27
comes from checking the model against the transistors. Rows 28 to 40
come from running the amplifier with its drawn core in the cases that its
benches left out: a transmit pulse at the pad, fast supply ramps, the loop
below 1 MHz, power-down edges, the drawn wiring and the measurement code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Divider and fold sized for DC: at 500 mVpp out, D must swing 1.8 V and
       the fold cuts off near 175 mVpp.
     - blocks THD
     - Half of the eight feedback units folded (f = 1/2), copy ratio 1/8,
       R1 690 ohm, R2 620 ohm or 4.55 kohm, fold idling at 1.3 mA.
     - thd bench, both ranges (D swing and least M4 current in its figures)
   * - 2
     - No Vce window at full swing, and Q3 at 2.5 V when its current stops.
     - blocks Vce
     - MOS cascode on every unit, gate from a replica of E + I Re + Vbe + Vce
       that comes up with a 4 us lag; a follower keeps B at the trickle level
       while the loop starts; in power-down the replica sits 0.35 V lower and
       the units trickle at 10 uA, so every collector stays defined.
     - vce bench (ramp, PD pulse, full swing in both ranges)
   * - 3
     - A resistive source hides an oscillation with the cable-fed transducer.
     - likely misses main rows
     - Loop bench takes the worst margin over the reference resistor, IN open
       and each transducer with 0.5, 1.0 and 1.5 m of cable; RC termination
       at X (50 ohm, 5.4 pF).
     - loop bench, main bench
   * - 4
     - The 1 kohm load's own noise adds 0.8 to F - 1.
     - blocks NF
     - The load is noiseless in every bench, because the driver's input noise
       belongs to the driver.
     - noise bench; noise-figure arithmetic tests
   * - 5
     - A source at the simulation temperature reads 0.5 dB low at 85 C.
     - likely misses NF
     - Noise figure formed against the source's noise at 290 K.
     - noise bench at fast_hot
   * - 6
     - A 100 nF coupling capacitor makes start-up take 60 to 300 us.
     - likely misses start-up
     - Transient benches use the transducer models, whose C0 blocks DC.
     - startup bench
   * - 7
     - A servo crossover at or below 100 kHz settles in 9 to 15 us.
     - likely misses startup_pd
     - Servo integrator preset in power-down from a fold replica, so release
       starts near the operating point.
     - startup bench, loop bench (pm_bias)
   * - 8
     - S11 budgeted with a real Zin; with 11.5 dB of loop gain at 40 MHz S11
       is near -11.5 dB.
     - risk to margin
     - Miller capacitor with a zero resistor, crossover near 400 MHz with the
       matched source.
     - s11 bench, loop bench
   * - 9
     - Range switch at the D end modulates with 0.6 V of swing.
     - risk to margin
     - R2b and MR at the X end.
     - thd bench in the 50 ohm range, settle bench
   * - 10
     - The fixes eat the power and noise margins.
     - risk to margin
     - Power and noise figures printed by their benches at every corner.
     - power bench, noise bench
   * - 11
     - A servo on Q1's current has no authority, and the feedback units are
       set only by the current sum at D, so the copy clips with R1 10% low.
     - blocks THD at corners
     - Q1's current is set by its mirrored load; the servo compares the
       Q3B current (100 ohm sense) with IREF in 2.4 kohm and steers the fold
       source.
     - thd and main benches at every corner
   * - 12
     - X can't be held at its DC in power-down without milliamps.
     - hides PD current
     - X discharges in power-down; release starts from there. The supply
       current with PD high is a figure with a project limit.
     - startup bench (pd_idd_ua)
   * - 13
     - Release after a supply ramp with PD high starts from an integrator that
       never ran.
     - likely misses startup_pd
     - The integrator is driven to the fold replica's level during
       power-down; the startup bench also ramps with PD high and releases.
     - startup bench (startup_pdramp)
   * - 14
     - The output units saturate at their current peak: at 500 mVpp Vce of
       Q5 swings from 0.23 to 1.34 V at typical and from 0.08 to 1.22 V at
       slow_cold, because the cascode-gate replica's source has no headroom
       there (its current falls from 38 to 26 uA).
     - blocks thd_r200
     - 80 um LV cascodes on gate lines that follow the emitters at signal
       frequencies (Q3A on its own line), fed from a replica whose 50 uA
       source needs 0.13 V of headroom; least Vce during the tones 0.45 V
       and largest 1.48 V over the three corners.
     - vce bench (vce_min_tone_v, project row at least 0.4 V; vce_max_v);
       thd bench at every corner (q3a_vce_min_CASE_v in its log)
   * - 15
     - The fold source MF leaves saturation at the top of F's swing and puts
       a -44.6 dBc second harmonic on X.
     - blocks THD at tt and fast_hot
     - MF twice as wide, F about 0.6 V below VDD (row 19); MF keeps at
       least 0.30 V, and THD is -43.4 dBc or better at every corner.
     - thd bench (mf_vsd_min_CASE_v in its log)
   * - 16
     - The loop bench gives no value at any corner: Newton fails from a
       15-node nodeset and some fallbacks land in a wrong state. The post
       refused the real -144 to -163 degree phase at 1 MHz with IN open and
       took the worst of whatever case files existed.
     - blocks the three pm rows
     - Every node seeded from `make nodeset` (tools/nodeset.py); every AC
       bench checks Q1's current and X's level before it writes a figure;
       the post needs all nine cases and reads a lag of up to 170 degrees
       at 1 MHz.
     - loop bench at every corner; post tests with a missing case and with
       two crossings of unequal margin in both orders
   * - 17
     - With the bench repaired, the worst signal-loop margin is 30.8 degrees
       (0.5 m cable, typical) and 31.2 degrees (IN open, fast_hot), from a
       pole at (R2 + 50 ohm) x 5.4 pF on the path B, Q3A, M4, D, R2, X.
     - blocks pm_signal_r50
     - 16.2 pF from X to a plate that an HV NMOS driven like MR grounds in
       the 50 ohm range only.
     - loop bench, every source case, every corner; s11 bench
   * - 18
     - After a 5 MHz tone of about 450 mVpp or more at the load through the
       cable-fed transducer at slow_cold, the amplifier locks into a 38 MHz
       oscillation that only power-down stops.
     - blocks the product
     - Recovery from overload is a project row. The switched capacitor of
       row 17 removes the oscillation. The level then takes 4.25 to 6.35 us
       to return within 1%, set by the servo, and that row stays open with
       its attempts.
     - overload bench at every corner, both transducer sources (project rows
       overload_recovery and overload_quiet)
   * - 19
     - F has three users that no single level serves with today's devices:
       Q3A's Vce floor at its peak, M4 in saturation at D's peak in the
       200 ohm range, and MF with margin at F's top.
     - blocks thd_r200 at slow_cold
     - M4 four times and MF twice as wide, F held about 0.6 V below VDD;
       M4 keeps 0.27 V at D's peak at slow_cold.
     - thd bench logs (Q3A least Vce, M4 and MF least source-drain voltage)
   * - 20
     - The headroom levers cannot bring the 50 ohm noise figure to 4 dB at
       fast_hot: about -8% of F - 1 at best, where -13% is needed.
     - likely misses nf_r50
     - A fifth Q1, 15% more Q1 current and a larger load-gate filter
       (4.26 dB at fast_hot, 19.4 mW at typical). Three recorded attempts
       did not reach 4 dB within the other rows, so the row stays listed
       with its analysis.
     - noise bench with per-device shares in its log; power bench
   * - 21
     - No row measures MOS voltages, and the LV NMOS cascodes (1.2 V devices)
       see up to 1.23 V drain-source in power-down at fast_hot.
     - risk to reliability
     - Every LV device's largest drain-source, gate-source and gate-drain
       voltage is a figure of the vce bench with a project row at 1.32 V.
       The level shifter's input inverters became thick oxide. F still goes
       to VDD in power-down, because a clamp would carry the fold source's
       2.5 mA, and Q3A's cascodes see the same 1.2 V as the others.
     - vce bench (lv_vds_max_v, lv_vgs_max_v, lv_vgd_max_v) at every corner
       and at the crossings
   * - 22
     - The switched capacitor's bottom plate is left charged after a
       power-down in the 200 ohm range and dumps about 5 pC into X at the
       next change to the 50 ohm range.
     - risk to the settling stretch row
     - 100 kohm from the plate to VSS.
     - settle bench, with a power-down in the 200 ohm range before the last
       change to the 50 ohm range
   * - 23
     - The first drawing had the core's VSS pin at the left end of the VSS
       bus, 55 um from Rf. The bus then added about 0.4 ohm (3.6%) in series
       with Rf, which a capacitance-only extraction never simulates.
     - gain and match error of about 0.3 dB
     - E and VSS pins at the centre of the strap and the bus, straight over
       and under the four units, Metal4 on both, 160 Via1 cuts on each E
       head: 0.069 ohm (0.62%), 0.78% with high-end vias.
     - hand calculation from the drawn widths, lengths and cut counts in the
       core's wiring note (superseded by row 33); the layout script prints
       the cut counts
   * - 24
     - The right dummy of the divider array was tied only to itself. LVS drops
       a shorted dummy, so the match passed, but its node floated and the
       operating point at slow_cold failed on a singular matrix.
     - blocks every bench at slow_cold
     - The lower substrate-tie strip runs under the dummy's Metal1 bar.
     - every bench's operating point at slow_cold on the extracted core
   * - 25
     - Unit resistors at a 2.6 um pitch leave pSD, EXTBlock and SalBlock gaps
       narrower than their spacing rules (0.31 and 0.42 um).
     - DRC errors
     - One pSD and EXTBlock over the whole array, SalBlock over the bodies
       only.
     - drc check of both configurations
   * - 26
     - Via arrays of overlapping stacks fell off the 5 nm grid and overlapped
       each other.
     - DRC errors
     - Every cut of a level on one global pitch, each drawn once.
     - drc check of both configurations
   * - 27
     - The s11 bench's measure left out its last sweep point, 40 MHz, where S11
       is worst in both ranges, and printed -19.54 / -18.42 dB at typical for
       -19.11 / -17.87 dB.
     - figures 0.4 to 0.6 dB optimistic
     - The sweep is the band and the measure takes its largest value over the
       whole sweep.
     - s11 bench in both configurations, and the model bench's own transistor
       S11 over the same band, which agrees with it
   * - 28
     - A 2 us burst of about 1 Vpp at the pad puts Vce 1.63 V on every output
       unit at tt (1.57 V at fast_hot), 2.03 to 2.17 V across the stage 1
       load's LV PMOS and 1.47 V across MF, and Q1 saturates (design review
       after the drawn core, finding 23).
     - blocks the vce and LV device rows
     - Planned: a current floor in every unit, a clamp on c2, the servo held
       while the units are out of range. A first design (c2 follower, 25 uA
       floor, overload detector on the servo's hold input) reached 1.53 V and
       1.45 V at tt and broke startup_pd at slow_cold, so it was not kept.
       A second design (an HV cascode under the stage 1 load, followers into
       the unit collectors, a servo hold on overload flags) held every
       device within its rating through both bursts and recovered in 1.45
       to 2.5 us, but raised nf_r50 at fast_hot to 5.5 dB and lost 11
       degrees of signal-loop margin at slow_cold, so it was not kept
       either. The servo's hold input is built and tied low.
     - overload bench at 0.3 and 1 Vpp, each sized at the corner (rows
       overload_recovery and overload_recovery_fast, open); the vce bench
       does not play the burst yet (signoff/pending); note on the output
       stage through a 1 Vpp burst
   * - 29
     - A 1 us supply ramp puts 2.30 V drain-source (1.86 V gate-drain) on
       the Q3B and Q5 LV cascodes for about 2 us, because their gate line
       comes up after OUT (finding 24).
     - blocks the LV device rows
     - Planned: an HV path that pulls the cascode gate lines up with VDD
       until the replica carries its current. The catches tried with the
       first overload design brought the cascodes below 1.32 V but left MF at
       1.74 V at slow_cold. The second design's gate lines, with most of
       their capacitance to VDD, and a pull-up on F kept every LV device
       within 1.31 V on the 1 us ramp, and went with that design.
     - startup bench with 1, 10 and 100 us ramps; the vce bench does not
       ramp in 1 us yet (signoff/pending)
   * - 30
     - Swept from 1 kHz, the signal loop's phase lies past -180 degrees from
       about 250 kHz down while its gain is 75 to 97 dB, which the 1 MHz start
       of the sweep hid (finding 25).
     - risk of a latch
     - The loop bench sweeps from 100 Hz and prints pm_low_band. With B held
       the servo closes a positive loop of its own through D, R2, X and E, so
       T at B is negative at DC and no servo zero lifts it; the servo's
       correction must leave the path from D through X to E.
     - loop bench from 100 Hz, rows pm_low_band_r50 and pm_low_band_r200
       (open, three attempts); note on the signal loop's low band
   * - 31
     - The 50 ohm noise figure is 7.3 dB at 1 MHz and 4.7 dB at 2 MHz at
       typical, because the servo pair and the IREF mirrors drive the fold
       source's gate (finding 26).
     - degrades 2 to 3 MHz probes
     - A servo trimming a fifth of the fold was tried three ways. At a fixed
       bias-loop crossover the noise at D is set by the servo pair's own
       input noise, whatever fraction it trims, so none was kept. Channels
       of 1 um on the fold source, the stage 1 load and the mirrors met the
       2 MHz row at tt and slow_cold but slowed startup_pd at slow_cold to
       12.5 us, so they were not kept either.
     - noise bench at 1, 2, 5, 10, 20 and 40 MHz, rows nf_r50_2mhz (open)
       and nf_r200_2mhz; note on the noise figure below 2 MHz
   * - 32
     - Power-down entry kicks the load to 0.81 V for about 50 ns, a release
       overshoots for 1.9 us, and the wake-up takes 8.7 us (10.6 us at the
       passives crossing) (finding 27).
     - degrades a duty-cycled patch
     - Every step of the release now waits for the loop's start, seen as
       c2 leaving VDD: the cascode gates' low level, the servo's reference
       cut with the preset held, and the tie of the load gate line to the
       IREF diode. At entry a PMOS pulls B to the trickle level before c2's
       step reaches it. The wake-up is still about 7 us, set by M4's gate
       filter, and stays open.
     - startup bench, rows wake (open) and pd_load_peak; note on power-down
       entry and wake-up
   * - 33
     - R1's 1.22 mA passed single Via1 and Via2 cuts (0.4 mA a cut in the
       kit's tech LEF) and 0.5 um of Metal2 and Metal3 (2.44 mA/um against
       2 mA/um), and R1 returned to VSS along 13.5 um of the 0.8 um tie strip
       (design review after the drawn core, finding 28).
     - blocks reliability
     - Every DC path at most 54% of the kit's average density, R1 on a VSS
       track of its own to a trunk doubled up to TopMetal1.
     - core wiring note (currents from the worst corner of an operating
       point on the extracted core); test_core_wiring counts the cuts of R1's
       and Rf's paths in the GDS
   * - 34
     - The divider's non-adjacent links ran through four single cuts and only
       some links had them, so (R2a + R2b) / R1 was 5.47 instead of 6.5 and
       the 200 ohm match fell to 147 to 161 ohm, which the capacitance-only
       extraction hides (finding 29).
     - degrades S11 and the match
     - Every link drawn alike, a 40-cut Via1 field at each finger onto its
       own track, so the wiring differs by 0.54% of a unit at 20 ohm a cut
       and both ratios hold within 0.2%.
     - core wiring note; test_core_wiring counts the cuts of every divider
       link and fails on the planted divider_link_cuts patch; S11 over 20
       mismatch samples at every corner
   * - 35
     - Q1's bases hung on a one-end-fed Metal1 strap of about 3.8 ohm (1.4 to
       9.5 ohm device to device), worth 0.15 dB of noise figure (finding 30).
     - degrades nf_r50
     - Each base bar fed along its length from a Metal1 plate, two via stacks
       a device to an X plate on Metal4 to TopMetal1, X at the row's centre:
       at most 0.37 ohm from X to any base at the high-end corner.
     - core wiring note; the layout script prints the bound of every base
   * - 36
     - Rf's wiring from the drawn shapes was 0.93% (1.52% with 20 ohm cuts),
       not the 0.62% first computed, and Q1's substrate ring had no contact
       (finding 31).
     - degrades the gain margin
     - Rf's straps stacked to TopMetal1 with at least 180 cuts on each E
       head: 0.074 ohm (0.67%) as a bound at 20 ohm a cut. Both sides of
       every Q1 ring contacted and strapped to the VSS ties.
     - core wiring note; DRC and LVS of the drawn core; the rf_e_vias_missing
       fault
   * - 37
     - The power bench printed -0.001 or 0 mW on a failed measure, which
       passed its row; the THD and startup posts accepted a record cut short;
       the vce bench sized its tones at tt, so slow_cold played about
       460 mVpp; the rule
       script skipped its netlist check on an empty --netlist; slips planted
       in the model bench (its gain error without abs or from one range, the
       S11 band ends dropped) and the vce post reading half its record
       passed their tests (finding 32).
     - a row could pass on no result
     - The power bench writes its record and a post averages it, failing on a
       missing or short record; the THD and startup posts check the record's
       end; the vce bench sizes its tones at each corner from a first run;
       the rule script fails on an empty netlist path; tests for the model
       bench's figures in both orders and at both band ends, and for the vce
       maximum late in the record.
     - unit tests (test_post, test_rules, test_model), each failing on the
       code before the change
   * - 38
     - The model_gain row is met by the plain hand formula within 0.08 dB,
       and the model's noise leaves out the bias block (0.34 dB low at 5 MHz,
       3.4 dB at 1 MHz) (finding 33).
     - the model proves little
     - Planned: the servo, the mirrors and Q1's parasitic base resistance in
       the model's noise, from block simulations at the corner. Not built
       yet.
     - signoff/pending (model_noise)
   * - 39
     - No bench places the pad's own protection at IN or OUT, so S11, noise
       and overload leave out its capacitance and clamping (finding 35).
     - degrades every input row
     - Planned: the kit's analog pad cell at IN and OUT in the fixture. Not
       built yet.
     - signoff/pending (pad_cells)
   * - 40
     - The datasheet passed a capacitor-coupled resistive source, 45 uA
       IREF and the 0.3 Vpp burst as safe, and overstated the 40 MHz gain
       and the crossings.
     - misleads users
     - Conditions named in the text.
     - gain bench (40 MHz); signoff/pending (overload_vce_burst)
