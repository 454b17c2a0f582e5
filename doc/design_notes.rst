Design notes
============

The pre-stage drives the gm pair gates through source followers from a main
pair in strong inversion, and adds the common-mode output of an even-order
pair, taken from node X through an RLC tank, to the main pair drains by way
of PMOS injectors. The even-order pair is cascoded at X, and its bias diode
sits under a replica cascode so that it sees the pair's VDS. The Gilbert
stack carries the whole gm pair current through the quad, and current sources
at the IF nodes carry about half of it so that the drop on RL stays small.

Every figure below names the run that made it and whether it comes from the
schematic or from the extraction of the drawn pre-stage core
(``build/extracted/prestage_core_merged.spice``, made by ``make layout``).
The mixer rows of ``signoff/mobkern.toml`` simulate the extraction, and the
headroom, quad_current and quad_clipping rows of
``signoff/mobkern_schematic.toml`` simulate the schematic.

Operating point
---------------

The figures below come from an operating-point run of the whole mixer at tt
(1.8 V, 27 C) on the schematic, with EN and LINEN high. The deck is the one
that ``signoff sim signoff/mobkern_schematic.toml headroom --corner tt
--samples 0`` writes (``spec/headroom/tt/run.sp``), with its transient
replaced by ``op`` and run by ``ngspice -b`` with signoff's start-up settings
(``set ngbehavior=hsa``, ``set ng_nomodcheck``, ``set norefvalue``,
``set num_threads=1``). At the operating point the LO is blocked by its
coupling capacitors, so both quad gates sit at LOBIAS and each quad device
carries half of its side current. Currents are per device.

.. list-table::
   :header-rows: 1

   * - Device
     - Current
     - gm/ID (1/V)
     - VDS (V)
     - VDSAT (V)
   * - main pair xm3a, xm4a
     - 1.881 mA
     - 6.56
     - 1.335
     - 0.147
   * - even-order pair xm1a, xm2a
     - 1.061 mA
     - 15.2
     - 0.409
     - 0.076
   * - cascode xm9a
     - 2.122 mA
     - 10.4
     - 1.368
     - 0.101
   * - injectors xm5a, xm6a
     - 0.652 mA
     - 8.52
     - 0.454
     - 0.195
   * - followers xm7a, xm8a
     - 0.377 mA
     - 11.7
     - 1.315
     - 0.090
   * - follower sinks xm7b, xm8b
     - 0.377 mA
     - 14.6
     - 0.482
     - 0.104
   * - gm pair xm1, xm2 (gm_pair)
     - 1.519 mA
     - 6.43
     - 0.644
     - 0.196
   * - tail mirror xmt
     - 3.038 mA
     - 16.7
     - 0.230
     - 0.091
   * - quad xm1 to xm4
     - 0.760 mA
     - 11.9
     - 0.480
     - 0.103
   * - IF sources xsp, xsn
     - 0.772 mA
     - 11.3
     - 0.438
     - 0.148

The supply takes 10.59 mA at tt, which is 19.06 mW. The enabled_power row
reads the same 19.06 mW in the wakeup bench with the LO running, on the
extraction. Of the supply current the main pair branches take 3.76 mA (RA and
the injectors), the cascode 2.12 mA, the followers 0.75 mA and the tail 3.04
mA, and the bias cell with its line diodes takes the remaining 0.91 mA.

The main pair carries 4.7 times its 403 uA diode (xm3b) for a ratio of 4,
because the devices at l = 0.15 um see DIBL between the diode's 0.92 V and
the drains' 1.34 V. The even-order diode xm1b carries 51 uA at the same
0.409 V of VDS as the pair, so the pair sits at its nominal ratio of 21. The
IF sources carry 0.772 mA of each side's 1.519 mA, which leaves 0.75 mA in RL
and 0.44 V of drop. The gm/ID tables in ``doc/gmid`` were made by
``scripts/gmid.py`` at tt.

Tank and auxiliary path
-----------------------

The even-order pair xm1a, xm2a has its drains tied together under one
common-gate cascode xm9a, whose drain is node X. The bias diode xm1b sits
under a replica cascode xm9b at the density of xm9a, so the diode sees the
pair's VDS and DIBL no longer moves the pair's current with the supply. The
cascode gate line CASCODE is a long diode on 10 uA mirrored from the injector
line, held at AC ground by 0.5 pF of gate (xm9d). In power-down PINJ goes to
VDD and NMAIN to VSS, so xm9e ties CASCODE to VSS. In operation it leaks under
1 nA.

The main pair load is split into a common-mode and a differential part, so
that the injected common-mode term sees more load than the signal does.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Note
   * - RA, xrap and xran
     - 400 ohm each
     - common-mode load of the main pair drains
   * - xrdiff
     - 1.3 kohm across DRP and DRN
     - differential load 250 ohm, common mode 1.6 times that
   * - Ld, xld
     - 2.9 nH, lumped model with Q = 10 at 4.9 GHz
     - tuned on the extraction
   * - Rd, xrd
     - about 12 kohm, res_high_po 0.69 x 24 um
     - narrow, because a wide body adds enough substrate capacitance to pull
       the resonance down by 10%
   * - Cd, xcd
     - MIM 2 x 2 um, about 8 fF
     - trim only
   * - Cx, xcxp and xcxn
     - 0.4 pF, with 9 kohm to PINJ
     - 3.6 ns
   * - injectors xm5a, xm6a
     - 96 um at l = 0.15 um
     - 0.1 V over VDSAT at ss_hot

The MOS capacitance of node X (the cascode drain and the injector gates seen
through Cx) makes up nearly all of the tank capacitance, so the tank follows
the devices rather than the MIM corner. The extraction put 38 fF on X and 42
to 50 fF on each main pair drain, against 20 fF at X and 10 fF a drain in the
schematic tune, so the tank was tuned on the extraction. It leads by about 54
degrees at 4.9 GHz, which places its resonance above 4.9 GHz and offsets the
lag of the cascode node, the drains' common mode and the followers. The kernel
run on the extraction reads Z_X of 332 ohm at +53.8 degrees at tt, and 302 to
359 ohm at +49.6 to +58.2 degrees over the corners (see the kernel table).

Replica loop
~~~~~~~~~~~~

The diode xm1b and its replica cascode xm9b close a loop at NEVEN, because
the diode's gate is taken from the cascode's drain.
The replica_loop bench drives an AC test current into NEVEN with the mixer
enabled and the LO held in one state, and the row replica_loop_q reads the
Q of the loop as half the steepest phase descent of Z(NEVEN), in radians per
neper. A two-pole loop reads 0.95 to 1.03 at 45 degrees of phase margin, and
the limit is 1.1. The figures come from the replica_loop bench of
``signoff/mobkern.toml`` on the extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - replica_loop_q
     - 0.248
     - 0.450
     - 0.367
     - 0.362
     - 0.366

A study outside CI broke the loop with a Tian probe at every corner. It read
phase margins of 147 to 161 degrees on the extraction and 150 to 161 degrees
on the schematic, and gain margins of 17 to 22 dB on the schematic. Its decks
are not kept in the repository.

Kernel run
----------

``scripts/kernels.py`` was run at the five corners on the extraction outside
CI, as ``python3 scripts/kernels.py --corner C --core
build/extracted/prestage_core_merged.spice`` (about 480 to 560 s of one core
a corner). A1 is the differential gain from the pins to the gm pair gates at
2.45 GHz, and A2 the common-mode voltage at the gates at 4.9 GHz per square
of the differential pin voltage, with LINEN high and low, so that the
even-order pair's part is their difference. A3 is the pre-stage's own
third-order kernel with LINEN low. C/I and the fifth-order terms are read at
the linearizer bench's -33 dBm, from two-tone runs at -33 and -27 dBm that
split the third order from the fifth. B1 is the gain from the gm pair gates
to the IF output, B2 the product term at 60 MHz of a 4.91 GHz common-mode
tone at the gates with the 2.45 GHz differential tone, and B3 the gm pair's
own third-order kernel. Each entry is the magnitude followed by the phase in
degrees. Phases carry the delays of their paths and compare between corners
only for the ratios.

.. list-table::
   :header-rows: 1

   * - Kernel
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - A1, pins to gm pair gates
     - 1.217, 132.0
     - 1.245, 124.7
     - 0.920, 132.2
     - 1.378, 129.0
     - 1.388, 143.2
   * - A2 of the main pair (1/V)
     - 0.334, 55.2
     - 0.545, 33.0
     - 0.166, 54.5
     - 0.443, 47.7
     - 0.297, 82.8
   * - A2 of the even-order pair (1/V)
     - 2.914, -63.9
     - 3.067, -83.1
     - 1.943, -66.3
     - 2.765, -66.5
     - 3.629, -36.4
   * - A2 net, LINEN high (1/V)
     - 2.767, -57.8
     - 2.870, -73.3
     - 1.863, -61.9
     - 2.615, -57.6
     - 3.494, -32.1
   * - A3 of the pre-stage, LINEN low (1/V^2)
     - 3.09, -17.3
     - 6.97, -26.5
     - 1.24, -23.9
     - 4.77, -20.9
     - 3.06, -0.8
   * - Z_X at 4.9 GHz (ohm)
     - 331.9, 53.8
     - 358.7, 49.6
     - 317.0, 53.6
     - 348.5, 54.1
     - 301.5, 58.2
   * - cascade IM3 kernel, LINEN low (1/V^2)
     - 15.91, -118.1
     - 36.75, -127.3
     - 4.73, -122.0
     - 27.42, -128.9
     - 22.73, -103.6
   * - pre-stage share of it
     - 0.519, 8.1
     - 0.597, 2.5
     - 0.523, 7.8
     - 0.453, 13.0
     - 0.372, 15.2
   * - C/I
     - 0.954, 165.7
     - 0.861, 157.9
     - 0.761, 148.4
     - 0.643, 173.2
     - 0.880, -175.7
   * - C/I, third order alone
     - 0.959, 165.8
     - 0.866, 158.0
     - 0.766, 148.5
     - 0.648, 173.1
     - 0.885, -175.6
   * - fifth order over I, LINEN low
     - 0.0018, -17.1
     - 0.0020, -35.2
     - 0.0011, -17.8
     - 0.0046, -22.3
     - 0.0021, -6.7
   * - fifth order over I, LINEN high
     - 0.0057, 11.6
     - 0.0063, 14.7
     - 0.0058, -2.0
     - 0.0075, -6.6
     - 0.0057, 13.9
   * - B1, gm pair gates to IF
     - 2.675, -93.2
     - 3.140, -98.5
     - 1.999, -91.0
     - 2.609, -95.5
     - 2.763, -88.2
   * - B2, cross term (1/V)
     - 5.68, 115.4
     - 10.06, 114.2
     - 0.91, 144.6
     - 6.05, 111.1
     - 7.98, 118.7
   * - B3, third order (1/V^2)
     - 3.98, 97.3
     - 6.59, 99.6
     - 2.94, 93.6
     - 5.69, 88.1
     - 5.13, 101.4
   * - cross term over the gm pair's own, B2 A2 / (3 B3 A1^2)
     - 0.89
     - 0.94
     - 0.23
     - 0.49
     - 0.94
   * - residual abs(1 + C/I)
     - 0.248
     - 0.382
     - 0.532
     - 0.370
     - 0.139
   * - linearizer gain from the residual
     - 6.06 dB
     - 4.18 dB
     - 2.74 dB
     - 4.32 dB
     - 8.56 dB
   * - even-order current a device
     - 1.060 mA
     - 0.823 mA
     - 1.259 mA
     - 1.003 mA
     - 1.150 mA
   * - supply current, LO running
     - 10.59 mA
     - 8.18 mA
     - 12.44 mA
     - 10.21 mA
     - 11.66 mA

The cross-term ratio is formed from the magnitudes in the table, with A2 net.
Every corner undershoots. The spread of C/I is both magnitude (0.64 to 0.95)
and phase (148 to 184 degrees). At ss_hot B2 falls to a sixth of its tt
value, where the gm pair keeps the smallest margin of the corners (0.146 V in
the stack budget), and yet C/I stays at 0.76, so the product of the kernels
does not account for the cancellation at ss_hot. The fifth-order
terms are under 0.008 of I at -33 dBm at every corner, so C/I and the third
order alone differ by under 0.006.

The supply was also moved at tt, with ``python3 scripts/kernels.py --corner
tt --vdd V --prestage-only --core build/extracted/prestage_core_merged.spice``
(extraction), to show that the cascode and its replica hold the even-order
current.

.. list-table::
   :header-rows: 1

   * - Supply at tt
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - even-order current a device
     - 1.008 mA
     - 1.060 mA
     - 1.100 mA
   * - A2 of the even-order pair (1/V)
     - 2.572, -67.6
     - 2.914, -63.9
     - 3.225, -60.6
   * - A1
     - 1.141, 130.5
     - 1.217, 132.0
     - 1.286, 133.2
   * - Z_X (ohm)
     - 331.9, 53.4
     - 331.9, 53.8
     - 331.7, 54.3
   * - C/I
     - 0.914, 161.4
     - 0.954, 165.7
     - 0.975, 169.6
   * - supply current, LO running
     - 10.00 mA
     - 10.59 mA
     - 11.12 mA

The even-order current moves from 1.008 to 1.100 mA (9%) over 1.62 to
1.98 V, against 0.60 to 0.75 mA (25%) in the first build, whose drains sat at
VDD through Ld. A2 of the even-order pair still rises from 2.57 to
3.23 1/V, and C/I from 0.914 to 0.975.

Kernel budget
-------------

The linearizer row asks for a residual abs(1 + C/I) of 0.25 or less at tt, where
C is the cancelling IM3 vector (LINEN high less LINEN low) and I the LINEN-low
one, because the IIP3 gain is 10 log10(1/residual). The window is a circle
around C/I = -1, so the target is a point inside it with joint tolerances:
abs(C/I) of 1.05, held within 0.85 to 1.15, and within 8 degrees of opposition.
The worst case of those tolerances is a residual of 0.21 (6.7 dB). The centre
overshoots slightly, because the fifth-order term adds in phase with an
undershooting residual, so an overshoot puts an IM3 notch in the model's
level sweep above the top two-tone level.

The first build's factors (tt, schematic) and those of the built design (tt,
the kernel run on the extraction above, with gm/ID from the operating point)
are set against their targets below. Every factor is measured by
``scripts/kernels.py``. The cross term of the gm pair over its own
third-order term is B2 A2 / (3 B3 A1^2).

.. list-table::
   :header-rows: 1

   * - Factor
     - First build
     - Built design
     - Target
   * - A1, pins to gm pair gates
     - 1.54
     - 1.22
     - 1.5 to 1.7, held, since C/I goes as A2/A1^2
   * - A2 of the even-order pair at the gates, 4.9 GHz
     - 2.84 1/V
     - 2.91 1/V
     - 6.5 1/V
   * - Z_X at 4.9 GHz
     - 300 ohm, loaded Q 3.5
     - 332 ohm at +54 degrees, loaded Q not read
     - about 650 ohm, loaded Q 4 or less
   * - even-order current a device
     - 0.71 mA, gm/ID 14.7
     - 1.06 mA, gm/ID 15.2
     - about 0.9 mA, gm/ID 15 or more
   * - A2 of the main pair at the gates
     - 0.37 1/V
     - 0.33 1/V
     - 0.4 1/V or less
   * - pre-stage own IM3, share of the LINEN-low IM3
     - about 0.33
     - 0.52
     - 0.2 or less
   * - B1, gm pair gates to IF
     - 2.61
     - 2.68
     - 2.6 or more
   * - B2 over B1
     - 2.1 1/V
     - 2.1 1/V
     - 2.6 1/V or more
   * - B3 over B2
     - 0.72 1/V
     - 0.70 1/V
     - 0.58 1/V or less
   * - fifth-order term at -21 dBm, over abs(I)
     - 0.22
     - 0.0057 at -33 dBm, about 0.09 scaled to -21 dBm
     - no larger
   * - cross term over the gm pair's own term
     - 0.52
     - 0.89
     - about 1.5
   * - C/I
     - 0.27 at 171 degrees
     - 0.95 at 166 degrees
     - 1.05 at 180 degrees

Z_X and the even-order current together give the factor of 2.3 on A2, and
the pair's length and overdrive give 1.25 on B2/B3, so the cross term rises
to about 1.5 of the gm pair's own term. With the pre-stage's share of I cut
from a third to a fifth, and the first build's loss of 0.77 to the phase
spread between the parts, abs(C/I) lands near 0.93 to 1.05. The fifth-order
figure comes from the first build's LINEN-high steps of 3.20 and 3.37 over
-27 to -21 dBm, which fit a term that is 0.31 of the LINEN-high IM3 at
-21 dBm and in phase with it. The redesign fits within the 1.1 mA of supply
room at tt, and raising the even-order pair to 0.9 mA a device takes about
0.4 mA of it.

The built design reaches abs(C/I) of 0.95 by another route than the budget's.
The tank must lead by 54 degrees, so Z_X stays near 330 ohm and A2 of the
even-order pair near 2.9 1/V. The cross term reaches 0.89 of the gm pair's
own term rather than 1.5, with the main pair's common-mode load at 1.6 times
its differential one and the injectors 1.5 times wider. The factor
that falls shortest is the phase, 14 degrees from opposition, which alone
holds the residual near 0.24 (attempt 4 in
``doc/attempts/linearizer_gain.rst``). The built design draws 10.59 mA at
tt, which leaves 0.52 mA of the 20 mW limit.

Linearizer at every corner
--------------------------

The linearizer bench was run on the extraction at the five corners outside
CI, by ``make linearizer-corners`` (``signoff sim signoff/mobkern.toml
linearizer --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 --out
build/linearizer``), in 486 s on 8 cores, on commit 0012b7f, before the
LOBIAS clamp (see the end of this section). The row linearizer_gain is set at
tt alone. The run judges it at every corner and reports it missed at ss_cold,
ss_hot and ff_hot, which the specification does not ask for. IIP3 is in dBm,
and C/I is read at -33 dBm on each sideband as a magnitude at a phase in
degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, LINEN high
     - IIP3, LINEN low
     - Gain (dB)
     - C/I, lower
     - Residual, lower
     - C/I, upper
     - Residual, upper
     - Step slopes, high and low
   * - tt
     - +7.60
     - +1.59
     - 6.01
     - 0.952 at 165.4
     - 0.252
     - 0.969 at 166.2
     - 0.239
     - 3.01, 3.00
   * - ss_cold
     - +2.51
     - -1.62
     - 4.14
     - 0.861 at 157.9
     - 0.382
     - 0.873 at 159.1
     - 0.363
     - 3.04, 3.00
   * - ss_hot
     - +7.38
     - +4.74
     - 2.64
     - 0.761 at 148.4
     - 0.532
     - 0.775 at 147.1
     - 0.547
     - 3.05, 2.99
   * - ff_hot
     - +3.14
     - -1.15
     - 4.29
     - 0.643 at 173.1
     - 0.369
     - 0.657 at 174.0
     - 0.353
     - 3.06, 3.01
   * - ff_cold
     - +10.11
     - +1.66
     - 8.45
     - 0.879 at -175.7
     - 0.140
     - 0.893 at -174.8
     - 0.137
     - 3.07, 3.00

The IIP3 with LINEN high is never below that with LINEN low, and never below
-3 dBm, so the corner criterion holds at every corner. Every corner
undershoots (abs(C/I) under 1), so the fifth-order term adds to the residual
and no notch lies in the level range. The kernel run's C/I agrees with the
bench's within 0.002 in magnitude and 0.3 degrees.

Two-tone levels
---------------

The fifth-order term of the cascade is about 0.2 of the LINEN-low IM3 at
-21 dBm a tone, in the first build and in the redesigned pre-stage alike, and
it falls by 6 dB for every 3 dB of level. A step slope inside 2.5 to 3.5
therefore bounds how deep the cancellation may be at the top level. Where the
fifth-order term opposes the residual third-order term (an overshoot, with
abs(C/I) above 1), it must stay below 0.27 of the residual at the top level.
Where the two add (an undershoot), the bound is 0.47. With the first build's
levels (top at -21 dBm) no residual under about 0.8 could be quoted at all.
The levels are therefore -36, -33 and -30 dBm a tone with LINEN high (the
twotone bench, the linearizer's LINEN-high state and the mismatch samples)
and -33, -30 and -27 dBm with LINEN low. With the top level at -30 dBm, a
residual of about 0.11 (overshoot) or 0.06 (undershoot) is the deepest that
the slope rule can quote, at every corner and mismatch sample. The two states
share -33 and -30 dBm, and the linearizer bench reads C/I at -33 dBm.

The numerical floor was studied with single -33 dBm runs of the whole mixer
at tt (scratch decks built from the twotone bench). A reltol of 1e-5 against
1e-4 and a step of 1 ps against 2 ps left the IM3 within 0.01 dB and the floor
unchanged at 113 dB below the tone, so the floor is not set by the
integration. It is set by a slow settling of the tone amplitude, by parts per
million, after the start. With the window from 120 ns instead of 40 ns the
floor falls to 135 dB below the tone, which keeps the 20 dB margin at
-36 dBm down to a residual near 0.05. The benches therefore run to 320 ns at
a 2 ps step, which takes about 60 s of one core a level at tt.

With the LOBIAS clamp (2ae36f9) only ff_hot moves. There LOBIAS falls from
1.97 to 1.91 V, and the linearizer bench reads IIP3 +3.92 dBm with LINEN high
and -0.78 dBm with LINEN low, a gain of 4.70 dB, with C/I 0.694 at 170.6
degrees on the lower sideband (residual 0.335), from ``signoff sim
signoff/mobkern.toml linearizer --corner ff_hot --samples 0 --out
build/linearizer_clamp``. At tt the clean-clone CI run on 2ae36f9 reads
+7.62 and +1.58 dBm, a gain of 6.04 dB.

Stack budget
------------

The headroom bench drives the top LINEN-low level (-27 dBm a tone) with the
LO running and LINEN high, and reports for each device that must stay
saturated the smallest VDS less VDSAT over a 100 ns window, which holds the
full two-tone envelope. The quad devices count while each carries at least
half of its side current. The figures below come from ``signoff sim
signoff/mobkern_schematic.toml headroom --corner C`` at each corner on commit
2ae36f9, on the schematic. Margins are in volts.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - main pair
     - 1.145
     - 1.034
     - 0.980
     - 1.266
     - 1.310
   * - even-order pair
     - 0.324
     - 0.178
     - 0.357
     - 0.438
     - 0.311
   * - injector
     - 0.218
     - 0.225
     - 0.111
     - 0.213
     - 0.319
   * - follower
     - 1.189
     - 1.198
     - 1.124
     - 1.165
     - 1.266
   * - follower sink
     - 0.346
     - 0.199
     - 0.183
     - 0.518
     - 0.498
   * - gm pair
     - 0.419
     - 0.290
     - 0.151
     - 0.557
     - 0.686
   * - tail mirror
     - 0.141
     - 0.143
     - 0.122
     - 0.140
     - 0.140
   * - IF sources, both
     - 0.207
     - 0.181
     - 0.226
     - 0.207
     - 0.200
   * - quad, each device in its on state
     - 0.160
     - 0.198
     - 0.167
     - 0.109
     - 0.217
   * - headroom row (smallest of the above)
     - 0.141
     - 0.143
     - 0.111
     - 0.109
     - 0.140
   * - quad_current row
     - 0.449
     - 0.228
     - 0.627
     - 0.435
     - 0.443
   * - quad_clipping row
     - 0.840
     - 0.776
     - 0.917
     - 0.801
     - 0.809

The headroom row asks for 0.1 V of every device and is met at every corner.
The smallest margins are the quad at ff_hot, the injector at ss_hot and the
tail mirror. Before the row counted the quad, the quad read 0.062 V at ff_hot
(``build/outside/headroom_ff_hot.log``, on 0012b7f), because LOBIAS at 0.995
of VDD put the quad sources 1.1 V up at 1.98 V. A stack of three diodes now
clamps LOBIAS near 1.91 V at ff_hot from a 10 kohm source, which lifts the
quad to 0.109 V and moves LOBIAS at tt by about 2 mV. At the crossing
ff_low_hot (ff, 1.62 V, 85 C) the clamp does not act and the quad reads
0.061 V, which stays on the open list (see Corner crossings).

No bleeder sits at the quad sources, so the quad carries the whole gm pair
current, and the IF sources take about half of it from the IF nodes. The
quad_current row reads the lowest side current over its mean, the
commutation dip at each LO crossing included, and quad_clipping reads the
same on the LO flat top (gate difference at least 0.95 of its peak), either
side. Both ask for 0.2. The smallest quad_current is 0.227 at ss_cold.

Conversion gain
---------------

The headroom row is met at every corner, but the conversion gain is not.
function and conversion_gain read 5.29 dB at ss_hot against 10 dB on the
extraction (``make signoff``), and 10.26 to 11.87 dB at the other corners. At
ss_hot the kernel run reads A1 of 0.92 and B1 of 2.0, against 1.22 and 2.68 at
tt. The attempts to raise the gain are recorded in
``doc/attempts/conversion_gain.rst``.

Mismatch
--------

The twotone bench was run at tt on the extraction with 30 mismatch samples at
seed 7, outside CI, by ``make mismatch`` (``signoff sim signoff/mobkern.toml
twotone --corner tt --samples 30 --seed 7 --out build/mismatch``), on
0012b7f, whose tt circuit differs from the current one only by 2 mV of
LOBIAS. It took 1718 s on 8 cores, shared with other runs. The
figure of each sample is its iip3_dbm, the worst sideband and level, from
``build/mismatch/spec/values.csv``. The mean and sigma below are computed
from those 30 figures, with sigma over n - 1, and the sigma agrees with the
run's own iip3_spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - IIP3 without mismatch
     - +7.60 dBm
   * - mean over 30 samples
     - +7.40 dBm
   * - sigma
     - 0.61 dB
   * - worst sample (70003)
     - +5.99 dBm
   * - best sample (70018)
     - +8.27 dBm
   * - step slopes over the samples
     - 2.97 to 3.03
   * - conversion gain over the samples
     - 9.90 to 10.44 dB

Every sample keeps its steps within 2.5 to 3.5, so every sample quotes an
intercept, and the worst is 9 dB above the -3 dBm limit. The conversion gain
of some samples falls under 10 dB. The conversion_gain row is judged without
mismatch, so no row reads it.

The even-order pair's own share of the spread was read by ``python3
scripts/even_pair_mismatch.py --samples 16``, the second step of ``make
mismatch``. It runs plain ngspice on the schematic at tt with one -33 dBm
level a sample (seeds 101 to 116), once with only xm1a and xm2a mismatched
and once with every device mismatched, and takes the lower of the two sidebands'
intercepts. Its figures come from the
schematic and one level, so they do not compare directly with the table
above.

.. list-table::
   :header-rows: 1

   * - Mismatched
     - Mean
     - Sigma
     - Worst
   * - even-order pair alone
     - +9.79 dBm
     - 0.008 dB
     - +9.78 dBm
   * - every device
     - +9.56 dBm
     - 0.458 dB
     - +8.81 dBm

The even-order pair's share of the variance is 0.00, so the IIP3 spread
comes from the other devices.

Corner crossings
----------------

The crossings are combinations that the specification's ranges allow but
the five corners leave out: ss_cold_low (ss, 1.62 V, -40 C, low passives),
ff_low_hot (ff, 1.62 V, 85 C, high passives), tt_high and tt_low (tt,
1.8 V, 27 C, high and low passives), sf and fs (1.8 V, 27 C). They run
outside CI through ``make crossings`` on ``scripts/crossings/*.toml``. The
first step, ``signoff sim scripts/crossings/mobkern.toml function ifband
startup powerdown wakeup --corner
ss_cold_low,ff_low_hot,tt_high,tt_low,sf,fs --samples 0 --out
build/crossings/mobkern``, simulates the extraction, and its log is
``build/outside/crossings.log``. It misses function and enabled_power,
and at the time of the run the target stopped there (it now runs every step
and fails at the end). The headroom step, ``signoff sim
scripts/crossings/mobkern_schematic.toml headroom --corner
ss_cold_low,ff_low_hot,tt_high,tt_low,sf,fs --out
build/crossings/schematic``, and the core step, ``signoff sim
scripts/crossings/prestage_core.toml core --corner
ss_cold_low,ff_low_hot,tt_high,tt_low,sf,fs --out build/crossings/core``,
were run on their own afterwards, the first on the schematic and the second
on the extraction (logs ``build/outside/crossings_schematic.log`` and
``build/outside/crossings_core.log``).

A figure that misses its row's limit is marked "missed". The function and
enabled_power rows are set at tt or at every corner, and a crossing is held
to the same limit here.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_low
     - ff_low_hot
     - tt_high
     - tt_low
     - sf
     - fs
   * - function, cg_db (at least 10)
     - 9.39, missed
     - 9.63, missed
     - 11.36
     - 8.52, missed
     - 10.49
     - 9.998, missed
   * - wakeup, wakeup_us (at most 1)
     - 0.158
     - 0.238
     - 0.220
     - 0.149
     - 0.181
     - 0.183
   * - wakeup, power_mw (at most 20)
     - 17.25
     - 14.96
     - 16.86
     - 21.91, missed
     - 19.09
     - 19.03
   * - wakeup, idd_on (mA)
     - 10.65
     - 9.23
     - 9.37
     - 12.17
     - 10.61
     - 10.57
   * - wakeup, supply (V)
     - 1.62
     - 1.62
     - 1.8
     - 1.8
     - 1.8
     - 1.8
   * - powerdown, idd_ua and idd_avg (at most 5 uA)
     - 0.0051
     - 0.171
     - 0.0060
     - 0.0046
     - 0.0058
     - 0.0101
   * - powerdown, quad_gate_drain_v
     - 0.424
     - 0.474
     - 0.481
     - 0.429
     - 0.455
     - 0.457
   * - startup, main_fast, main_slow and main_good (uA, equal)
     - 414.4
     - 344.5
     - 350.0
     - 456.5
     - 397.0
     - 396.2
   * - startup, current_ratio (0.98 to 1.02)
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - ifband, bw_mhz and bw_hz (at least 100 MHz)
     - 233.8
     - 150.1
     - 147.7
     - 234.7
     - 183.4
     - 183.7
   * - headroom, main (schematic)
     - 1.050
     - 0.981
     - 1.139
     - 1.153
     - 1.132
     - 1.157
   * - headroom, even
     - 0.205
     - 0.315
     - 0.308
     - 0.344
     - 0.281
     - 0.365
   * - headroom, injector
     - 0.199
     - 0.163
     - 0.229
     - 0.201
     - 0.242
     - 0.193
   * - headroom, follower
     - 1.201
     - 1.075
     - 1.186
     - 1.190
     - 1.166
     - 1.213
   * - headroom, sink
     - 0.197
     - 0.261
     - 0.349
     - 0.344
     - 0.369
     - 0.323
   * - headroom, pair
     - 0.248
     - 0.304
     - 0.433
     - 0.396
     - 0.454
     - 0.374
   * - headroom, tail
     - 0.135
     - 0.124
     - 0.144
     - 0.135
     - 0.132
     - 0.150
   * - headroom, source
     - 0.195
     - 0.210
     - 0.198
     - 0.211
     - 0.205
     - 0.208
   * - headroom, headroom_v (at least 0.1)
     - 0.135
     - 0.124
     - 0.144
     - 0.135
     - 0.132
     - 0.150
   * - headroom, quad_on (not in the row)
     - 0.288
     - 0.061, under 0.1
     - 0.130
     - 0.207
     - 0.135
     - 0.196
   * - headroom, quad_current_ratio (at least 0.2)
     - 0.447
     - 0.438
     - 0.344
     - 0.562
     - 0.462
     - 0.439
   * - headroom, quad_flat_ratio (at least 0.2)
     - 0.860
     - 0.822
     - 0.802
     - 0.877
     - 0.836
     - 0.845
   * - core, gain_db (at least 1, extraction)
     - 3.50
     - 4.40
     - 4.84
     - 3.46
     - 4.46
     - 4.03

The function row misses at four of the six crossings, from 0.002 dB at fs to
1.48 dB at tt_low. enabled_power misses at tt_low, 21.91 mW against 20 mW,
with the supply at 12.17 mA against 10.59 mA at tt. The quad's on-state
margin at ff_low_hot is 0.061 V, under the 0.1 V that the headroom row now
asks of the quad as well. Every other figure meets its limit. The misses are
on the open list in ``signoff/pending``. These crossing runs were made on
0012b7f, before the LOBIAS clamp, which acts only at 1.98 V and so leaves
every crossing here unchanged.

Wake-up characterisation
------------------------

The wakeup row times a cold start from EN with the LO running. The
characterisation repeats it with the LO stopped (both LO sources at 0 V
behind their 50 ohm) and after a short power-down, in which EN falls 500 ns
after its first rise, stays low for 200 ns and rises again at 720 ns, so
that each Cc starts from the charge it took in power-down. Every line of the
wakeup bench is timed from the EN edge to its last entry into its band. The
bands, the averaging over two LO periods and the final value over the last
100 ns are read from the wakeup bench's post line in
``signoff/mobkern.toml``, which gives 2% of the final value for a current
and 10 mV for a voltage. The lines are the seven bias lines, the main pair
less its injector, the even-order pair, the voltage across Cc, the gm pair
tail, the IF current source and the IF common mode.

The figures come from ``make wakeup-characterisation CORNERS="tt ss_cold
ss_hot ff_hot ff_cold"`` on commit 08bab58, which simulates the schematic
with the extracted pre-stage core (``build/extracted/prestage_core_merged.spice``).
Its 15 runs took 1340 s, two ngspice processes at a time on one thread each,
and the whole target 1423 s. Every line of every run is listed in
``build/wakeup_characterisation/settling.csv``. ``doc/plots/wakeup.png``,
drawn from the same results by ``scripts/wakeup_plot.py``, shows each line's
distance from its final value in bands at the slowest corner of each case.
Times are in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Slowest line
     - Time
     - Slowest bias line
     - IF common mode
   * - tt
     - LO running
     - v_follower_cc
     - 182.2
     - i_gate_line, 83.4
     - 139.8
   * - tt
     - LO stopped
     - v_follower_cc
     - 182.3
     - i_gate_line, 83.4
     - 139.9
   * - tt
     - after power-down
     - v_follower_cc
     - 172.4
     - i_gate_line, 79.8
     - 130.4
   * - ss_cold
     - LO running
     - v_follower_cc
     - 227.4
     - i_gate_line, 104.8
     - 173.3
   * - ss_cold
     - LO stopped
     - v_follower_cc
     - 227.5
     - i_gate_line, 104.8
     - 173.5
   * - ss_cold
     - after power-down
     - v_follower_cc
     - 216.6
     - i_gate_line, 97.5
     - 162.5
   * - ss_hot
     - LO running
     - v_follower_cc
     - 174.8
     - i_bleeder_line, 86.4
     - 144.8
   * - ss_hot
     - LO stopped
     - v_follower_cc
     - 174.8
     - i_bleeder_line, 86.4
     - 144.7
   * - ss_hot
     - after power-down
     - v_follower_cc
     - 167.9
     - i_bleeder_line, 86.5
     - 137.0
   * - ff_hot
     - LO running
     - v_follower_cc
     - 217.4
     - i_gate_line, 85.9
     - 152.7
   * - ff_hot
     - LO stopped
     - v_follower_cc
     - 217.4
     - i_gate_line, 85.9
     - 152.7
   * - ff_hot
     - after power-down
     - v_follower_cc
     - 205.3
     - i_gate_line, 82.6
     - 141.3
   * - ff_cold
     - LO running
     - v_follower_cc
     - 126.4
     - i_gate_line, 65.1
     - 102.9
   * - ff_cold
     - LO stopped
     - v_follower_cc
     - 126.5
     - i_gate_line, 65.1
     - 102.9
   * - ff_cold
     - after power-down
     - v_follower_cc
     - 119.5
     - i_gate_line, 64.1
     - 97.1

Every case ran at the five corners, and every line settled within its
record. The voltage across Cc settles last in every case and the IF common
mode second. The slowest wake-up is 227.5 ns, at ss_cold with the LO
stopped, against the 1 us of the wakeup row. The bias lines settle within
105 ns, the gate line last among them except at ss_hot, where the bleeder
line is. Stopping the LO moves no time by more than 0.5 ns. After the 200 ns
power-down the voltage across Cc and the IF common mode settle 6 to 12 ns
sooner than from a cold start and no line is more than 1.4 ns later, so the
charge left on Cc does not lengthen the wake-up.

signoff sim exits 1 for the LO-running runs at ss_hot, ff_hot and ff_cold,
because it judges enabled_power at every corner and the bench reads 20.13,
20.21 and 23.06 mW there. The row is set at tt alone. The script measures
those records as well, once it has checked that each one reaches the deck's
stop time.

Design failures
---------------

Mirror ratios off by up to 90 percent
   The even-order pair drew 1.88 mA a device for a nominal 1.0 mA, and
   diodes of one 2 um finger gave 27% less current per finger than devices
   of four or more. DIBL at l = 0.15 um between the diode's VDS and the
   drain's is one cause, and the PDK's binning on total width is the other.
   Every ratioed diode of the pre-stage core now has at least four fingers
   of the finger width of its devices, and the ratios were set from
   simulation.

A fatal model bin
   A device of w = 6 um with nf = 3 stops ngspice with a negative mobility
   in the BSIM4 check. Sizes were moved to w = 8 um with nf = 4 and
   multiples of them.

Tank resonant at 4.1 GHz
   The first tank, with Cd of 0.25 pF, resonated at 4.1 GHz, because the
   drains of the even-order pair and the injector gates seen through Cx add
   about 0.3 pF at X. Cd was cut to a trim of 8 fF, and Ld was set to
   3.1 nH in the first build.

Cancelling term short
   The first common-mode signal at the gm pair gates was 0.6 mV at -21 dBm,
   a twelfth of what a 6 dB gain needs, and the main pair's own square-law
   term took away half of the auxiliary one. The main pair was moved to
   strong inversion (400 uA of line current), the injector line raised to
   125 uA and the tank retuned, which gave 1.57 dB. The redesign to the
   kernel budget (attempt 4) gives 6.01 dB on the extraction.

Start-up locked at 1 uA
   A start-up branch from the PMOS gate line to the NMOS gate line locked
   the beta multiplier at about 1 uA a branch at ss_cold, where a PMOS and an
   NMOS threshold together exceed 1.62 V. The start-up device now pulls the
   PMOS gate line to VSS.

Conversion gain of 1.8 dB at ss_hot
   With the quad's LO bias at 0.72 VDD the gm pair left saturation at
   ss_hot and the gain fell to 1.8 dB. LOBIAS was raised to 0.88 VDD, which
   gave 6.3 dB there, and then to 0.995 of VDD with IF current sources in
   place of the bleeders. The gain at ss_hot is still 5.29 dB on the
   extraction (see Conversion gain).

Multi-finger currents in plain ngspice
   Without ``set ngbehavior=hsa`` ngspice picks the kit's model bin from a
   multi-finger device's total width, and devices with nf carried about 47%
   more current than in signoff's runs. ``scripts/kernels.py`` and
   ``scripts/even_pair_mismatch.py`` write the same start-up settings as
   signoff, and every plain deck needs them.

Slow extraction
   Magic's extraction lists every finger as its own device, which made every
   mixer run about four times slower. ``scripts/merge_fingers.py`` merges
   parallel fingers into devices with m=, with the same figures, and the
   mixer rows simulate the merged netlist.

Broken common-centroid rows
   Odd finger counts and dummies broke the common-centroid rows of the core's
   layout. The layout script needs even finger counts, and every matched
   device of the core has one.

C/I moved by the extraction
   The extraction put 38 to 50 fF on X and on each main pair drain, against
   the 10 to 20 fF that the schematic tune assumed, which turned C/I by about
   -9 degrees and moved the residual from about 0.03 to about 0.16. The tank
   was tuned again on the extraction (Ld 2.9 nH, 1.3 kohm across the main
   pair drains).

Replica loop margin hidden from a peaking test
   Impedance peaking and step overshoot at NEVEN do not show the replica
   loop's margin, because xrep and xren hold the mid-band loop gain near 1,
   so a loop that fades lifts abs(Z) without ringing. The replica_loop bench
   reads the steepest phase descent of Z(NEVEN) instead.

LOBIAS drift in the two-tone window
   A LOBIAS source of 200 kohm, tried for the conversion gain, was still
   drifting in the two-tone window and raised the floor by 60 dB. The change
   is not in the design (``doc/attempts/conversion_gain.rst``).

IF-side IM3 from more gain
   Raising the conversion gain by 5.4 dB at every corner doubled the IF
   swing, and the IM3 of the IF side took the linearizer gain at tt from 6.0
   to 3.9 dB. The change is not in the design
   (``doc/attempts/conversion_gain.rst``).

Negative cubes in the model
   OpenVAF's ``pow(x, 3)`` returns NaN for a negative x, which stopped the
   first model transient at the first negative half-cycle. Every cube in
   ``model/mobkern.va`` is written as a product.

Derivative inside a product
   A ``ddt()`` inside a product of the model stalled the transient at its
   first step. Every derivative is now a state node of its own, a voltage
   across 1 S.

Model ringing on the trapezoidal rule
   Above about -18 dBm the model's derivative states rang on the trapezoidal
   rule and the run stalled. The model decks run on gear, whose records
   repeat time points at breakpoints, so the bench drops the earlier of each
   pair before its FFT. With abstol at 1e-15 A gear still stalled at the LO
   edges at -4 dBm; 1e-12 A runs every level and leaves the tones at -40 to
   -38 dBm unchanged to the fourth decimal.

A3 fitted with LINEN low only
   The first fit took A3 from the LINEN-low run, and the model's IIP3 at tt
   was +3.10 dBm against the transistors' +7.63 dBm. The transistors' A3 is
   3.68 at 68.5 degrees with LINEN high and 3.09 at -17.3 degrees with LINEN
   low, because the even-order pair adds a cube of its own. The model gained
   a LINEN-switched part of A3 (a3ec, a3eq), and the error fell to 0.26 dB.

Unbounded polynomial at large levels
   With the kernels as pure polynomials, the model drove the gm pair gates
   to several volts above about -1 dBm and the level sweep stalled. The gate
   drive is now limited as vdmax tanh(vd/vdmax), with vdmax fitted to the
   transistors' gate tone at +5 dBm, and the pair current as imax
   tanh(i/imax), with imax the tail mirror's current. Each limit's own cube
   is added back into A3 or B3.
