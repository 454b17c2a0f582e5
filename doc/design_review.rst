Design review
=============

The plan and the circuit were read against the specification at each stage,
by working concrete cases through them by hand and, for the first build and
the redesign proposals, by runs. Findings R1 to R12 come from the first
review of the plan, before design work began, and S1 to S3 from a second
reading of the plan. Findings L1 to L9 come from the design review of the
first build, and M1 to M9 from the design review of the revised plan that
followed it. Findings N1 to N9 come from the review of the redesign
proposals for the pre-stage and the Gilbert stack, which was made on the
schematic. Findings P1 to P6 come from the review of the third attempt on
conversion gain (doc/attempts/conversion_gain.rst), which was not built into
the design because of them. The table keeps each finding, its severity, the fix carried into
the design as it now stands and the test, row or run that covers it.

A row named in the table runs on the extraction of the drawn pre-stage core,
and its figure comes from the signoff run recorded in the README, unless the
entry says otherwise. The project rows headroom, quad_current and
quad_clipping run on the schematic in ``signoff/mobkern_schematic.toml``.
C/I and the step slopes at tt come from the linearizer bench on the
extraction in attempt 4 of the linearizer_gain attempts.
The figures of the headroom run at ss_hot come from one run of
``signoff sim signoff/mobkern_schematic.toml headroom --corner ss_hot`` on
the schematic of the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Drops on RA and RL scale as 1/(uCox R), so at ss_hot the follower
       sinks, the tail mirror and the quad leave saturation at the top
       two-tone level.
     - serious
     - Drops sized at ss_hot. An n+ diffusion reference resistor narrows the
       corner spread of line current times poly resistance from 1.6 to
       about 1.25. IF current sources in if_load carry about half of each
       side's current, so RL's drop stays near 0.45 V at every corner, and
       LOBIAS sits at 0.995 of VDD, clamped near 1.91 V at ff_hot.
     - The project's headroom row at every corner, met. The headroom run at
       ss_hot reads 0.183 V for the follower sink and 0.122 V for the tail
       mirror, and prints 0.174 V for the quad in its on state. function and
       twotone at every corner, where the gain at ss_hot is still open
       (N3).
   * - R2
     - A start-up branch that fires while EN is low fights the power-down
       switches and draws tens of uA at ff_hot.
     - serious
     - Start-up gated by EN, its sense node held at VSS while EN is low.
     - powerdown_current at ff_hot (0.32 uA), bias_startup at every corner
       (1.000), wakeup.
   * - R3
     - IIP3 targets left no margin for model_iip3, linearizer_gain or the
       corners.
     - serious
     - Targets of the plan: LINEN low near -3 dBm, a residual of 0.126 at
       tt and 0.5 elsewhere, tank Q near 3. The residual target at tt is not
       met. The design reads a residual of 0.252 at tt, which gives 6.01 dB
       (see L1).
     - iip3 at every corner (worst +2.51 dBm at ss_cold), linearizer_gain
       (6.01 dB at tt), iip3_mismatch (worst +6.29 dBm over 8 samples).
   * - R4
     - The cancelling term was an order of magnitude short of what a 6 dB
       linearizer gain needs.
     - serious
     - Main pair in strong inversion so that its own common-mode term stays
       small, tail capacitor of 3.2 pF, kernel budget in the design notes.
       The redesign cascodes the even-order pair at 1.06 mA a device and
       makes the main pair's common-mode load 1.6 times its differential
       one.
     - linearizer_gain at tt (6.01 dB) and the kernel table on the
       extraction in the design notes (run outside CI).
   * - R5
     - With the top level at -17 dBm the 0.5 dB compression gate withheld
       every intercept below about -1 dBm.
     - serious
     - Levels of -27, -24 and -21 dBm at first (LINEN low -30, -27 and
       -24 dBm). Since L3 they are -36, -33 and -30 dBm with LINEN high and
       -33, -30 and -27 dBm with LINEN low.
     - pytest cases of the intercept code at levels that pass and fail the
       gate.
   * - R6
     - CI time was unbudgeted.
     - serious
     - One two-tone level timed before the levels were fixed, settling only
       as long as the coupling networks need.
     - The whole signoff run in the README (10 min 55 s on 8 cores), and
       about 60 s of one core a level at tt in the design notes.
   * - R7
     - Coupling networks with 89 ns time constants gave a wake-up of
       1.05 us at ss_cold.
     - serious
     - Cx and the RF and LO networks under 5 ns, Cc under 10 ns.
     - wakeup at every corner (worst 0.227 us at ss_cold).
   * - R8
     - With the LO running and the quad bias at VSS, gate to drain reaches
       2.4 V at 1.98 V.
     - minor
     - LOBIAS is pulled to VDD in power-down.
     - powerdown prints the largest quad gate-drain voltage while asleep
       (0.60 V at ff_hot in the first build). No figure of the redesign is
       recorded.
   * - R9
     - The numerical floor was unchecked.
     - minor
     - 200 ns window, floor read at the odd multiples of 5 MHz, iip3_dbm
       withheld within 20 dB of it. The window now starts at 120 ns, which
       puts the floor 135 dB below the tone (floor study in the design
       notes).
     - pytest with a synthetic record whose IM3 sits at the floor.
   * - R10
     - Pairing 70 MHz with 50 MHz reads the upper intercept high through
       the IF pole.
     - minor
     - 40 MHz pairs with 50 MHz and 70 MHz with 60 MHz.
     - pytest with unequal sidebands in both orders.
   * - R11
     - The termination alone costs 3 dB of noise figure, and the first gain
       split gave 15.1 dB against the 15 dB stretch row.
     - minor
     - .noise at 2.45 GHz and 50 MHz with the quad held in each state. The
       estimate counts every baseband source in the held state.
     - nf_dsb_estimate (stretch), missed at 28.7 dB at tt.
   * - R12
     - At ss_hot 10 mV of IF common mode is tighter than the 2% bias band.
     - minor
     - Wake-up is judged on both bands. With the IF current sources 10 mV
       is about 1.06% of the tail current at ss_hot (review of the redesign
       proposals, schematic), so the IF band still binds.
     - wakeup at every corner.
   * - S1
     - Bleeding two thirds of the tail leaves 0.5 mA a side for the quad
       against a 0.9 mA signal peak at -21 dBm, so the quad cuts off, while
       bleeding less breaks headroom at ss_hot.
     - serious
     - No bleeder sits at the quad sources. IF current sources in if_load
       carry about half of each side's current from the IF nodes, so the
       quad carries the whole pair current and RL's drop stays small.
     - quad_current and quad_clipping at every corner, met (0.626 and 0.917
       in the headroom run at ss_hot), and the twotone compression gate.
   * - S2
     - A Cd bank whose code is chosen by the bench at each corner passes
       every row with codes that a shipped part cannot follow over supply
       and temperature.
     - serious
     - The specification asks for no Cd bank, and none is built. The tank
       has one fixed Cd of 2 x 2 um (about 8 fF). A trimmed bank with a
       calibration loop is planned only beyond the specification. Should one
       be added, it takes one code for all corners, or one found per part
       at 27 C and 1.8 V by a stated procedure and then held.
     - Nothing to cover. Every corner row runs the one fixed tank.
   * - S3
     - A least-squares slope over three equal steps gives the middle level
       no weight, so a notch inside the sweep reads as a 3.0 slope.
     - serious
     - im3_slope is the step slope farthest from 3 over both sidebands, and
       every intercept, in every bench, is withheld unless all steps lie
       within 2.5 to 3.5.
     - pytest with the notch case (IM3 at 4.4, 14 and 4.4 dB below the 3:1
       line), and the twotone, linearizer and iip3_mismatch rows.
   * - L1
     - The cancelling vector was 0.27 of the cascade's IM3 at 171 degrees,
       for a linearizer gain of 1.57 dB against 6 dB. The cross term was
       0.52 of the gm pair's own third-order term.
     - serious
     - Kernel budget with a target for each factor, then the redesign of
       attempt 4: even-order pair cascoded at 1.06 mA a device, main pair
       common-mode load 1.6 times the differential one, injectors 1.5 times
       wider, tank tuned on the extraction to lead by about 54 degrees.
       C/I is 0.953 at 165.4 degrees at tt.
     - linearizer_gain at tt, 6.01 dB, met by 0.01 dB. The linearizer table
       at every corner and the kernel table on the extraction in the design
       notes (run outside CI).
   * - L2
     - At ss_hot the gm pair and the injectors left saturation at the top
       level. Headroom read -0.055 V against 0.1 V and the gain 6.2 dB
       against 10 dB. The quad side current fell to 0.015 of its mean at
       ss_cold.
     - serious
     - IF current sources in place of the bleeders, a tail mirror twice as
       wide, a 48 um quad, LOBIAS at 0.995 of VDD and wider injectors. The
       stack now closes, but the gain at ss_hot does not. It reads 5.29 dB
       against 10 dB, with A1 of 0.92 and B1 of 2.0 there (kernel run on the extraction), and stays open.
     - headroom, quad_current and quad_clipping at every corner, met
       (0.111 V in the headroom run at ss_hot). function and
       conversion_gain, missed at ss_hot and listed in signoff/pending. The
       stack budget in the design notes (run outside CI).
   * - L3
     - With LINEN high the intercept fell from +2.79 to +1.89 dBm over -27
       to -21 dBm (steps of 3.20 and 3.37). A cancellation deep enough for
       6 dB would move the notch into the sweep and leave the row without a
       figure.
     - serious
     - Levels lowered to -36, -33 and -30 dBm with LINEN high and -33, -30
       and -27 dBm with LINEN low. The window runs from 120 to 320 ns, which
       keeps the 20 dB floor margin at -36 dBm.
     - im3_slope at every corner (worst 3.07 at ff_cold), the linearizer's
       steps (3.00 to 3.01 at tt), iip3_mismatch, and the 30-sample mismatch
       table in the design notes (run outside CI).
   * - L4
     - The even-order drains sat at VDD through Ld, so DIBL at l = 0.15 um
       moved the pair to 0.60, 0.68 and 0.75 mA a device at 1.62, 1.8 and
       1.98 V (transient run at tt, schematic).
     - serious
     - A cascode at X holds the pair's drains, and a replica cascode under
       the bias diode holds the diode within 25 mV of the pair's VDS.
       Attempt 4 reads 1.008 and 1.100 mA a device at 1.62 and 1.98 V.
     - The kernel table on the extraction in the design notes, which must
       show A2 at 1.62 and 1.98 V, and the linearizer table at every corner
       (both run outside CI).
   * - L5
     - The wakeup and headroom benches read device currents and VDS inside
       prestage_core, whose extraction renumbers its devices.
     - minor
     - wakeup reads the stages from outside the core: the bias lines, the
       drop on RA, the tank inductor's current and the voltage across Cc.
       The headroom bench runs in its own configuration on the schematic and
       says so.
     - wakeup at every corner on the extraction (worst 0.227 us at
       ss_cold).
   * - L6
     - Cd is an 8 fF trim, so four times Cd moves the tank by a few percent
       and the planned detuned-tank fault no longer detunes.
     - minor
     - The fault detuned_tank enters Ld as 29 nH for 2.9 nH, which moves
       the tank from 5.56 to 1.67 GHz, over three bandwidths of 1.08 GHz, and must fail
       model_notch.
     - The faults check of the sign-off run. model_notch fails on the built
       circuit as well, so the fault cannot be told apart yet and stands in
       signoff/pending.
   * - L7
     - The start-up fault's patched line kept the comment "tens of uA into
       the pmos diode", which is false once its gate is tied to VSS.
     - minor
     - The patched line now says that its gate sits on VSS, so it never
       conducts and the loop stays at zero.
     - The startup_stuck fault, which must fail bias_startup, and reading
       its patch.
   * - L8
     - Every deck carried the build machine's absolute path to the kit, so a
       user whose kit lies elsewhere could not run a deck as written.
     - minor
     - Every deck under benches names the kit as
       $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, which ngspice
       45 expands.
     - The .lib line of every deck. No run of a deck with plain ngspice is
       recorded.
   * - L9
     - The noise estimate was 26.9 dB, 16.3 dB of it from the RF path held
       in one state, because a pre-stage gain of 1.54 leaves the later
       stages' noise unsuppressed.
     - minor
     - None, because it is a stretch row. The redesign reads 28.7 dB at tt.
     - nf_dsb_estimate (stretch), missed.
   * - M1
     - The plan's power table carried 7.9 mA, but the first build drew
       10.0 mA, so raising the even-order current by half would fail
       enabled_power.
     - serious
     - Table rebuilt from the line currents, and the redesign kept within
       the room that it leaves.
     - enabled_power at tt, 19.06 mW against 20 mW.
   * - M2
     - The plan still let bleeders carry most of the quad current. A share
       above about 0.43 cuts the quad off on envelope peaks from the linear
       signal alone, and the first build swung about 0.4 of the pair
       current more than the linear signal explains.
     - serious
     - No bleeder sits at the quad sources (S1). The extra swing is the
       commutation dip at each LO crossing (N6), so quad_current says that
       it includes the dip, and quad_clipping reads the LO flat top.
     - quad_current and quad_clipping at every corner, met.
   * - M3
     - The plan's box of 0.75 to 1.25 within 14 degrees holds points that
       miss 6 dB (0.8 at 10 degrees gives 5.96 dB).
     - serious
     - The kernel budget in the design notes states the target as the
       residual: abs(C/I) of 1.05 held within 0.85 to 1.15 and within
       8 degrees of opposition, 0.21 at worst. At tt the design lies
       outside that window, 14.6 degrees from opposition, with a residual of
       0.252.
     - linearizer_gain at tt, whose bench prints C/I and the residual of
       each sideband.
   * - M4
     - The first build's LINEN-high steps fit a fifth-order term in phase
       with the residual. At a residual of 0.5 it pulls the intercept 1.4 to
       1.6 dB low at ss_cold, and at the tt target the steps would reach
       3.8 to 4.1.
     - serious
     - Levels lowered (L3). The kernel run reads the third and fifth orders
       apart at the linearizer's -33 dBm. The planned small overshoot at tt
       was not reached, and every corner undershoots (C/I near 0.56 at
       ff_hot and 0.65 at ss_hot in kernel runs of the step before the
       last, with 1.9 kohm across the drains). The model fitted at tt shows
       no notch in its sweep from -40 to +5 dBm.
     - The step slopes of twotone and linearizer, the linearizer table at
       every corner and the 30-sample mismatch table in the design notes
       (run outside CI). model_notch, missed (doc/attempts/model_notch.rst).
   * - M5
     - Five of the headroom row's eight devices sit inside prestage_core,
       whose extraction renumbers them, and VDSAT cannot be read from port
       voltages.
     - serious
     - headroom, quad_current and quad_clipping run in a configuration that
       simulates every block as its schematic, and their descriptions say
       so.
     - Those rows at every corner, met.
   * - M6
     - The follower branch runs wholly inside the core, so no probe outside
       it saw the Cc recharge after power-down.
     - minor
     - wakeup reads the voltage across Cc, from the core's port FOLP to the
       gm pair gate. 10 mV of it is 1.7 uA through the 6 kohm gate bias
       resistor, under 2% of the follower current.
     - wakeup at every corner.
   * - M7
     - A tank Q of 3 turns the phase by about 20 degrees over the
       capacitor corners, and "LINEN high never below LINEN low" is weaker
       than the iip3 row.
     - minor
     - The corner criterion is the residual that keeps iip3 at -3 dBm or
       better with the fifth-order term included.
     - iip3 at every corner (worst +2.51 dBm at ss_cold) and the linearizer
       table at every corner in the design notes (run outside CI).
   * - M8
     - Ct passes about 98% of the common-mode current at 4.9 GHz, so it
       does not halve B2. The pair's own law at l = 0.25 um and gm/ID 6.3
       does.
     - minor
     - The plan raised B2 through the pair's length and overdrive. The gm
       pair was left as it was (l = 0.25 um, 1.5 mA at 0.25 V of overdrive,
       Ct of 3.2 pF), and attempt 4 found the missing factor in the
       pre-stage instead.
     - The kernel table on the extraction in the design notes (run outside
       CI).
   * - M9
     - The linearizer runs six levels in one ngspice process, about
       8 minutes then, and longer with lower levels or a longer window.
     - minor
     - The levels and window were timed before they were fixed (about 60 s
       of one core a level at tt). The review of the redesign proposals
       read about 6 minutes a corner for the linearizer on the schematic.
     - The whole signoff run in the README (10 min 55 s on 8 cores). The
       longest job's own time is not recorded.
   * - N1
     - The proposed tune sat on full cancellation at tt. The linearizer
       bench read C/I 0.973 at -179.1 degrees (residual 0.032), the LINEN-high
       steps rose to 3.47 and 3.95, and iip3_high_dbm and iip3_gain_db
       were withheld.
     - serious
     - Tuned on the extraction with 1.3 kohm across the main pair drains.
       C/I at tt is 0.953 at 165.4 degrees and 0.969 at 166.2 degrees on the
       two sidebands (residual 0.252 and 0.239), with every step within
       3.00 to 3.01. The distance from the notch comes from the phase
       rather than from a magnitude set away from 1.
     - linearizer and twotone at tt (6.01 dB, im3_slope met), and the
       linearizer table at every corner in the design notes (run outside
       CI).
   * - N2
     - The corner spread of C/I was mostly phase (+172.1 degrees at ss_cold
       and -167.3 degrees at ff_cold against -179.1 degrees at tt, magnitude
       0.97 to 1.04), so any magnitude near 1 at tt landed on the notch.
     - serious
     - Every corner is kept on the undershoot side, the only side that all
       corners can share (C/I near 0.56 at ff_hot and 0.65 at ss_hot in
       kernel runs of the step before the last), and none sits near full
       cancellation.
     - iip3 at every corner, iip3_mismatch, and the linearizer table at
       every corner and the kernel table on the extraction in the design
       notes (run outside CI).
   * - N3
     - The two proposals together converted 7.14 dB at ss_hot (function,
       schematic), about 6.1 dB once the extraction's 1 dB is taken off,
       against 10 dB.
     - serious
     - Not fixed. The built design reads 5.29 dB at ss_hot (10.26 dB at
       tt), with A1 of 0.92 and B1 of 2.0 at ss_hot. The flatter tail
       reference, which would have cost a further 0.9 dB, was not built.
     - function and conversion_gain at ss_hot, missed and listed in
       signoff/pending.
   * - N4
     - The injector kept 0.057 V over VDSAT at ss_hot at -27 dBm (VSD
       0.392 V, VDSAT 0.298 V) against 0.1 V.
     - serious
     - Injectors 1.5 times wider (96 um a side), with Cx of 0.4 pF and the
       tank retuned on the extraction for the added capacitance at X.
     - headroom at ss_hot, met. The headroom run at ss_hot reads 0.111 V
       for the injector, the smallest margin of the row.
   * - N5
     - The gm pair kept 0.077 V at ss_hot at -27 dBm with the proposed
       stack. LOBIAS already sat at 0.985 of VDD, so a LOBIAS that tracks
       the quad's VGS could add at most 0.024 V there.
     - serious
     - The tracking LOBIAS was not built. LOBIAS is 0.995 of VDD (clamped
       near 1.91 V at ff_hot for the quad), the quad
       is 48 um wide for a lower VGS, and the tail mirror is twice as wide
       for a VDSAT near 0.1 V.
     - headroom at ss_hot, met. The headroom run at ss_hot reads 0.146 V
       for the gm pair and 0.122 V for the tail mirror.
   * - N6
     - quad_current's minimum lies at the LO crossing (gate difference
       0.056 V of 0.481 V at ss_cold). An LO-period average, floated as its
       replacement, reads 0.994 on the real record and 0.966 on a synthetic
       current clipped at every envelope peak, so it cannot see clipping.
     - serious (of the floated change)
     - quad_current is kept as written, and its description says that it
       includes the commutation dip. quad_clipping is added: the lowest
       side current over its mean where the gate difference is at least
       0.95 of its peak, either side, at least 0.2, computed by the headroom
       bench's post-script.
     - quad_current and quad_clipping at every corner (0.626 and 0.917 in
       the headroom run at ss_hot). pytest of the post-script with a dip and no
       clipping, a clipped side in either place, a missing gate trace and an
       idle LO.
   * - N7
     - The proposals' headroom and quad-current tables were made at
       -21 dBm while the bench drives -27 dBm. At -27 dBm quad_current at
       ss_cold read 0.194 and 0.2075, so the claim that the row fails even
       without bleeders did not hold.
     - minor
     - Tables made at the bench's -27 dBm, the top LINEN-low level.
     - headroom, quad_current and quad_clipping at every corner, and the
       stack budget in the design notes (run outside CI).
   * - N8
     - The proposed cascode's gate line CASCODE was not pulled to a rail in
       power-down. With PINJ at VDD it settled at the leakage balance of its
       mirror device and its diode.
     - minor
     - A long NMOS inside the core ties CASCODE to NMAIN while PINJ is high.
       Power-down pulls PINJ to VDD and NMAIN to VSS, so CASCODE goes to
       VSS. In operation it leaks under 1 nA.
     - powerdown_current at ff_hot (0.32 uA) and wakeup at every corner. No
       bench prints v(CASCODE), because the node lies inside the drawn core.
   * - N9
     - The proposed tune was set with 20 fF at X and 10 fF at each drain.
       The extraction had 37.8 fF at X and 42.5 to 49.7 fF at the drains,
       which turns C/I by about -9 degrees and at a magnitude of 0.97 moves
       the residual from about 0.03 to about 0.16.
     - serious
     - The core was drawn again with the cascode, and the tank was tuned on
       its extraction (Ld 2.9 nH, Rd 12 kohm, Cd of 2 x 2 um, Cx 0.4 pF).
     - linearizer at tt on the extraction (6.01 dB), and core_gain with the
       core's DRC and LVS.
   * - P1
     - In the third conversion-gain attempt the RL current was the
       difference of 1.52 mA and 1.18 mA. Over 30 mismatch samples at tt
       (schematic, headroom deck) the IF common mode spread with a sigma of
       35 mV against 25 mV on the circuit as built, one sample left the IF
       sources at 0.081 V and 9 left the quad under 0.1 V.
     - serious
     - Not built. An IF load that carries most of the current in sources
       needs a common-mode loop rather than an open-loop difference of
       mirrored currents.
     - conversion_gain and function stay open (signoff/pending).
   * - P2
     - LOBIAS fed from 200 kohm with 0.5 pF settled with about 150 ns and
       drifted through the two-tone window, so every intercept was withheld
       by the floor gate (margins -1.7 to 12.9 dB at -36 dBm).
     - serious
     - Not built. LOBIAS keeps its low-impedance divider (1 kohm).
     - the floor gate of twotone, linearizer and iip3_mismatch at every
       corner.
   * - P3
     - Raising the gain by 5.4 dB at every corner to reach 10.96 dB at
       ss_hot doubled the IF swing, and the IF-side IM3 (-75.4 dBc against
       -92.4 dBc at tt, -36 dBm) took IIP3 with LINEN high from +7.60 to
       +3.20 dBm and linearizer_gain from 6.01 to 3.91 dB.
     - serious
     - Not built. The gain at ss_hot has to come from a gain that holds over
       the corners, not from more gain everywhere (see the attempts record).
     - linearizer_gain at tt, iip3 at every corner.
   * - P4
     - The attempt's supply term and clamp were set on the five corners, and
       the quad fell to 0.065 to 0.075 V at the crossings ss at 1.98 V and
       -40 C, tt with high passives, and ff at 1.62 V and 85 C. The circuit
       as built already gives 0.061 V at ff, 1.62 V, 85 C.
     - serious
     - Not built. The crossing of the circuit as built is recorded in the
       design notes and kept open in signoff/pending.
     - the crossing table in the design notes (run outside CI).
   * - P5
     - The headroom row's figure takes one IF source and no quad device, so
       it passes cases where the quad is under 0.1 V.
     - minor
     - The row now takes all four quad devices, each while it carries most
       of its side current, and both IF sources. This showed the quad at
       0.062 V at ff_hot, which a diode clamp on LOBIAS near 1.91 V at
       1.98 V lifts to 0.109 V.
     - headroom at every corner (schematic); the crossing ff, 1.62 V, 85 C
       stays in signoff/pending.
   * - P6
     - The attempt's new bias parts were in no document, and two cell
       comments disagreed with the measured levels.
     - minor
     - The attempt is recorded in the conversion-gain attempts. It was not
       merged, so no cell carries those comments.
     - none (documents).
