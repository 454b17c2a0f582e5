Design notes
============

Operating point
---------------

The pre-stage runs its main pair in strong inversion, its even-order pair in
moderate inversion and its injectors and followers between the two. The
Gilbert pair runs near 0.25 V of overdrive on a 3 mA tail, and bleeders take
0.15 mA from each side so that RL's drop stays small. The figures below come
from an operating-point run of the whole mixer at tt (1.8 V, 27 C) on the
schematic, with EN and LINEN high. The gm/ID tables in ``doc/gmid`` were made
by ``scripts/gmid.py`` at the same corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Current
     - gm/ID (1/V)
     - VDS (V)
     - VDSAT (V)
   * - main pair M3a, M4a
     - 1.95 mA
     - 6.4
     - 1.42
     - 0.14
   * - even-order pair M1a, M2a
     - 0.71 mA
     - 14.7
     - 1.79
     - 0.06
   * - injectors M5a, M6a
     - 0.60 mA
     - 7.7
     - 0.36
     - 0.22
   * - followers M7a, M8a
     - 0.39 mA
     - 11.3
     - 1.22
     - 0.09
   * - gm pair
     - 1.51 mA
     - 6.3
     - 0.44
     - 0.20
   * - tail mirror
     - 3.02 mA
     -
     - 0.23
     - 0.12
   * - quad device
     - 0.68 mA
     - 11.5
     - 0.46
     - 0.10
   * - bleeder
     - 0.15 mA
     -
     - 1.12
     - 0.20

The supply takes 10.0 mA at tt (17.9 mW in the wakeup bench with the LO
running). The main pair is the largest single load at 3.9 mA. Its current
is 4.9 times its diode's, not 4, because the devices at l = 0.15 um see DIBL
between the diode's VDS and the drain's. The same effect lifts the even-order
pair to twice its nominal ratio, since its drains sit at VDD.

Tank and auxiliary path
-----------------------

The RLC network from X to VDD is Ld = 3.1 nH (Q = 10 at 4.9 GHz), Rd of
2.4 kohm and a Cd of 8 fF. An AC run of the pre-stage alone on ideal bias currents, with a current
injected at X at tt, gives
a resonance at 5.35 GHz with a peak of 362 ohm, a loaded Q of 3.5, and
300 ohm at +29 degrees at 4.9 GHz. Nearly all of the tank capacitance is the
MOS capacitance of the even-order drains and of the injector gates through
Cx, so it follows the devices rather than the MIM corner. The tank sits above
4.9 GHz on purpose: the injector pole at the main pair drains and the
follower pole each lag the common-mode path, and the tank's lead brings the
cancelling term opposite to the cascade's own at tt (see the attempts on
linearizer_gain).

Kernel run
----------

``scripts/kernels.py`` was run at tt on the schematic. A1 is the differential
gain from the pins to the gm pair gates at 2.45 GHz, and A2 is the
common-mode voltage at the gates at 4.9 GHz per square of the differential
pin voltage (its 2w part), with LINEN high and low, so that the even-order
pair's part is their difference. B1 is the gain from the gm pair gates to the
IF output, B2 the product term at 60 MHz of a 4.91 GHz common-mode tone at the
gates with the 2.45 GHz differential tone, and B3 the gm pair's own
third-order kernel from two tones at the gates. Phases carry the delays of
their paths and are given for comparison at one corner.

.. list-table::
   :header-rows: 1

   * - Kernel
     - Magnitude
     - Phase (degrees)
   * - A1, pins to gm pair gates
     - 1.54
     - 148.0
   * - A2 of the main pair, 4.9 GHz
     - 0.37 1/V
     - 86.9
   * - A2 of the even-order pair, 4.9 GHz
     - 2.84 1/V
     - -34.0
   * - A2 net, LINEN high
     - 2.67 1/V
     - -27.2
   * - B1, gm pair gates to IF
     - 2.61
     - -93.1
   * - B2, cross term
     - 5.56 1/V
     - 126.6
   * - B3, third order
     - 4.02 1/V^2
     - 102.4

The even-order pair's A2 is 7.8 times the main pair's, so the main pair no
longer opposes the auxiliary term by much. B2 over B1 is 2.1 1/V, against
the 1/Vov = 4 1/V of an ideal square-law pair with its tail grounded, because
3.2 pF of Ct leaves part of the common mode on the tail. From these kernels
the cross term is B2 A2 / (3 B3 A1^2) = 0.52 of the gm pair's own third-order
term. The pre-stage adds its own IM3 (its output alone has an IIP3 of
+5.3 dBm at the pins with LINEN low, from a single -21 dBm level), so the cancelling vector measured in
the linearizer bench is only 0.27 of the whole cascade's, at 171 degrees.
That gives 1.57 dB of linearizer gain against the 6 dB of the row. The
attempts and side studies are in ``doc/attempts/linearizer_gain.rst``.

Kernel budget
-------------

The linearizer row asks for a residual |1 + C/I| of 0.25 or less at tt, where
C is the cancelling IM3 vector (LINEN high less LINEN low) and I the LINEN-low
one, because the IIP3 gain is 10 log10(1/residual). The window is a circle
around C/I = -1, so the target is a point inside it with joint tolerances:
|C/I| of 1.05, held within 0.85 to 1.15, and within 8 degrees of opposition.
The worst case of those tolerances is a residual of 0.21 (6.7 dB). The centre
overshoots slightly, because the fifth-order term adds in phase with an
undershooting residual, so an overshoot puts an IM3 notch in the model's
level sweep above the top two-tone level.

The first build's factors and their targets, at tt on the schematic, are
below. Every factor is measured by ``scripts/kernels.py``. The cross term
of the gm pair over its own third-order term is B2 A2 / (3 B3 A1^2).

.. list-table::
   :header-rows: 1

   * - Factor
     - First build
     - Target
   * - A1, pins to gm pair gates
     - 1.54
     - 1.5 to 1.7, held, since C/I goes as A2/A1^2
   * - A2 of the even-order pair at the gates, 4.9 GHz
     - 2.84 1/V
     - 6.5 1/V
   * - Z_X at 4.9 GHz
     - 300 ohm, loaded Q 3.5
     - about 650 ohm, loaded Q 4 or less
   * - even-order current a device
     - 0.71 mA, gm/ID 14.7
     - about 0.9 mA, gm/ID 15 or more
   * - A2 of the main pair at the gates
     - 0.37 1/V
     - 0.4 1/V or less
   * - pre-stage own IM3, share of the LINEN-low IM3
     - about 0.33
     - 0.2 or less
   * - B1, gm pair gates to IF
     - 2.61
     - 2.6 or more
   * - B2 over B1
     - 2.1 1/V
     - 2.6 1/V or more
   * - B3 over B2
     - 0.72 1/V
     - 0.58 1/V or less
   * - fifth-order term at -21 dBm, over abs(I)
     - 0.22
     - no larger
   * - cross term over the gm pair's own term
     - 0.52
     - about 1.5
   * - C/I
     - 0.27 at 171 degrees
     - 1.05 at 180 degrees

Z_X and the even-order current together give the factor of 2.3 on A2, and
the pair's length and overdrive give 1.25 on B2/B3, so the cross term rises
to about 1.5 of the gm pair's own term. With the pre-stage's share of I cut
from a third to a fifth, and the first build's loss of 0.77 to the phase
spread between the parts, |C/I| lands near 0.93 to 1.05. The fifth-order
figure comes from the first build's LINEN-high steps of 3.20 and 3.37 over
-27 to -21 dBm, which fit a term that is 0.31 of the LINEN-high IM3 at
-21 dBm and in phase with it. The redesign fits within the 1.1 mA of supply
room at tt, and raising the even-order pair to 0.9 mA a device takes about
0.4 mA of it.

Two-tone levels
---------------

The fifth-order term of the cascade is about 0.2 of the LINEN-low IM3 at
-21 dBm a tone, in the first build and in the redesigned pre-stage alike, and
it falls by 6 dB for every 3 dB of level. A step slope inside 2.5 to 3.5
therefore bounds how deep the cancellation may be at the top level. Where the
fifth-order term opposes the residual third-order term (an overshoot, with
|C/I| above 1), it must stay below 0.27 of the residual at the top level.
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

Headroom
--------

The headroom bench drives the top two-tone level (-21 dBm a tone) with the
LO running and reports, for each device that must stay saturated, the
smallest VDS less VDSAT over a 100 ns window (the full two-tone envelope).
The figures come from the signoff run recorded in the README.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
   * - main pair
     - 1.19
     - 1.03
     - 1.08
   * - even-order pair
     - 1.69
     - 1.50
     - 1.53
   * - injector
     - 0.031
     - -0.055
     - 0.030
   * - follower
     - 1.06
     - 1.02
     - 1.07
   * - follower sink
     - 0.39
     - 0.23
     - 0.24
   * - gm pair
     - 0.189
     - -0.032
     - 0.088
   * - tail mirror
     - 0.116
     - 0.084
     - 0.123
   * - bleeder
     - 0.69
     - 0.70
     - 0.71

The injectors sit with only RA's drop across them, 0.36 V at tt against a
VDSAT of 0.22 V, which leaves them at the edge of saturation at the top level. At ss_hot the gm pair and
the injector leave saturation, and the conversion gain falls to 6.3 dB. The
stack of tail, pair, quad and the RL drop does not close at 1.62 V with the
clipping margin below, by about 0.1 V. These stay open for the corner work.

Quad current
------------

The quad's standing current on each side must exceed the peak signal current
of that side at the top level, or the quad cuts off (the second review's
case S1). The bleeders therefore carry only 0.15 mA a side. The headroom
bench also reports the smallest quad side current over its mean at the top
level: 0.113 at tt, 0.015 at ss_cold, 0.325 at ss_hot, 0.100 at ff_hot and
0.088 at ff_cold. The quad does not cut off at any corner, but the margin of
30% that the row of 0.2 asks for is met only at ss_hot. The pre-stage gain at
ss_cold is the highest of the corners, so the gm pair swings most there.

Design failures
---------------

Mirror ratios off by up to 90 percent
   The even-order pair drew 1.88 mA a device for a nominal 1.0 mA, and
   diodes of one 2 um finger gave 27% less current per finger than devices
   of four or more. DIBL at l = 0.15 um between the diode's VDS and the
   drain's is one cause, and the PDK's binning on total width is the other.
   Every diode now has at least four fingers of the finger width of its
   devices, and the ratios were set from simulation.

A fatal model bin
   A device of w = 6 um with nf = 3 stops ngspice with a negative mobility
   in the BSIM4 check. Sizes were moved to w = 8 um with nf = 4 and
   multiples of them.

Tank resonant at 4.1 GHz
   The first tank, with Cd of 0.25 pF, resonated at 4.1 GHz, because the
   drains of the even-order pair and the injector gates seen through Cx add
   about 0.3 pF at X. Cd was cut to a trim of 8 fF and Ld set to 3.1 nH.

Cancelling term short
   The first common-mode signal at the gm pair gates was 0.6 mV at -21 dBm,
   a twelfth of what a 6 dB gain needs, and the main pair's own square-law
   term took away half of the auxiliary one. The main pair was moved to
   strong inversion (400 uA of line current), the injector line raised to
   125 uA and the tank retuned. The gain is still 1.57 dB (see above).

Start-up locked at 1 uA
   A start-up branch from the PMOS gate line to the NMOS gate line locked
   the beta multiplier at about 1 uA a branch at ss_cold, where a PMOS and an
   NMOS threshold together exceed 1.62 V. The start-up device now pulls the
   PMOS gate line to VSS.

Conversion gain of 1.8 dB at ss_hot
   With the quad's LO bias at 0.72 VDD the gm pair left saturation at
   ss_hot and the gain fell to 1.8 dB. LOBIAS is now 0.88 VDD, which gives
   6.3 dB there. The rest of the loss is the headroom case above.
