Design review
=============

The plan was checked against the specification before design work began,
by working concrete cases through it by hand. The table keeps each finding,
its severity, the fix carried into the design and the run or test that
covers it. Findings R1 to R12 come from the first review of the plan.
Findings S1 to S3 come from a second reading of the plan and were checked
against the circuit as built.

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
     - Drops sized at ss_hot, an n+ diffusion reference resistor that
       narrows the spread of I x R_poly from 1.60 to 1.24 over the corners,
       headroom tabulated at ss_hot and ss_cold.
     - function and twotone at ss_hot and ss_cold, and the project's
       headroom row at every corner (open at ss_hot, see signoff/pending).
   * - R2
     - A start-up branch that fires while EN is low fights the power-down
       switches and draws tens of uA at ff_hot.
     - serious
     - Start-up gated by EN, its sense node held at VSS while EN is low.
     - powerdown_current at ff_hot, bias_startup at every corner, wakeup.
   * - R3
     - IIP3 targets left no margin for model_iip3, linearizer_gain or the
       corners.
     - serious
     - Targets of the plan: LINEN low near -3 dBm, a residual kernel of
       0.126 at tt and 0.5 elsewhere, tank Q near 3.
     - iip3 at every corner, linearizer_gain, iip3_mismatch. The
       linearizer target is not met yet (see the design notes).
   * - R4
     - The cancelling term was an order of magnitude short of what a 6 dB
       linearizer gain needs.
     - serious
     - Even-order pair near 0.7 mA a device in moderate inversion, main
       pair in strong inversion so that its own common-mode term stays
       small, tail capacitor of 3 pF or more, kernel budget recorded.
     - linearizer_gain at tt and the kernel run in the design notes. The
       term is still short of a 6 dB gain in the first cut.
   * - R5
     - With the top level at -17 dBm the 0.5 dB compression gate withheld
       every intercept below about -1 dBm.
     - serious
     - Levels of -27, -24 and -21 dBm, and -30, -27 and -24 dBm with LINEN
       low.
     - pytest cases of the intercept code at levels that pass and fail the
       gate.
   * - R6
     - CI time was unbudgeted.
     - serious
     - One two-tone level timed on the first landing, settling only as long
       as the coupling networks need.
     - per-level and whole-CI times in the README.
   * - R7
     - Coupling networks with 89 ns time constants gave a wake-up of
       1.05 us at ss_cold.
     - serious
     - Cx and the RF and LO networks under 5 ns, Cc under 10 ns.
     - wakeup at every corner.
   * - R8
     - With the LO running and the quad bias at VSS, gate to drain reaches
       2.4 V at 1.98 V.
     - minor
     - LOBIAS is pulled to VDD in power-down.
     - powerdown prints the largest quad gate-drain voltage while asleep
       (0.60 V at ff_hot).
   * - R9
     - The numerical floor was unchecked.
     - minor
     - 200 ns window, floor read at the odd multiples of 5 MHz, iip3_dbm
       withheld within 20 dB of it.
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
       estimate is 26.9 dB, because the IF part counts every baseband source
       in the held state.
     - nf_dsb_estimate (stretch).
   * - R12
     - At ss_hot 10 mV of IF common mode is tighter than the 2% bias band.
     - minor
     - Wake-up is judged on both bands.
     - wakeup at ss_hot.
   * - S1
     - Bleeding two thirds of the tail leaves 0.5 mA a side for the quad
       against a 0.9 mA signal peak at -21 dBm, so the quad cuts off, while
       bleeding less breaks headroom at ss_hot.
     - serious
     - The quad's standing current is budgeted against the peak signal
       current at the top level with 30% margin.
     - the project's quad_current row at every corner (open, see
       signoff/pending) and the twotone compression gate.
   * - S2
     - A Cd bank whose code is chosen by the bench at each corner passes
       every row with codes that a shipped part cannot follow over supply
       and temperature.
     - serious
     - No Cd bank is built. Should one be added, it takes one code for all
       corners, or one found per part at 27 C and 1.8 V by a stated
       procedure and then held.
     - not built yet (listed in signoff/pending).
   * - S3
     - A least-squares slope over three equal steps gives the middle level
       no weight, so a notch inside the sweep reads as a 3.0 slope.
     - serious
     - im3_slope is the step slope farthest from 3 over both sidebands, and
       every intercept, in every bench, is withheld unless all steps lie
       within 2.5 to 3.5.
     - pytest with the notch case (IM3 at 4.4, 14 and 4.4 dB below the 3:1
       line); twotone, linearizer and iip3_mismatch rows.
