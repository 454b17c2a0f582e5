Attempts on linearizer_gain
===========================

The row asks for an IIP3 at least 6 dB above that of the same mixer with the
auxiliary pair unbiased, at tt. Each attempt below was measured on the
schematic with the two-tone rules of the twotone and linearizer benches
(LINEN high at -27, -24 and -21 dBm, LINEN low at -30, -27 and -24 dBm). The
cancelling vector C is the IM3 phasor at 40 MHz with LINEN high less the one
with LINEN low, and I is the one with LINEN low, both relative to the 50 MHz
tone at -21 dBm. A 6 dB gain needs C near 0.5 of I and opposite to it.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Attempt
     - Pre-stage
     - abs(C)/abs(I), angle
     - IIP3 high and low
     - Gain
   * - 1
     - Main pair at 200 uA of line current (1.1 mA a side), Ld 3 nH with
       Cd 4 x 4 um and Rd 10 um long, injectors of 48 fingers at 50 uA of
       line current, with a stand-in Gilbert cell on ideal bias sources and
       one -21 dBm level in a 100 ns window
     - 0.19, 124 degrees
     - +0.1 dBm, -0.3 dBm
     - 0.4 dB
   * - 2
     - Main pair at 400 uA of line current (strong inversion), injector line
       125 uA, Ld 3.5 nH with Cd 2 x 2 um and Rd 40 um long, with the
       committed Gilbert cell, LOBIAS at 0.72 VDD (linearizer bench at tt)
     - 0.31, 148 degrees
     - +1.73 dBm, +0.83 dBm
     - 0.90 dB
   * - 3
     - As attempt 2 with Ld retuned to 3.1 nH, which puts the tank 9% above
       4.9 GHz so that its lead offsets the lag of the injector and follower
       poles, and LOBIAS at 0.88 VDD (signoff run recorded in the README)
     - 0.27, 171 degrees
     - +1.89 dBm at -21 dBm top level, +0.32 dBm
     - 1.57 dB

Side studies at the settings of attempt 3, each on its own, with the single
-21 dBm level of a 100 ns window: a tail capacitor of 6.5 pF and 13 pF
(abs(C)/abs(I) 0.30 and 0.32), a cascode on the even-order pair that lifts
its output resistance (0.23 to 0.31, with the phase moving 35 degrees over
the same tuning), the even-order pair at l = 0.25 um or twice as wide (abs(V_X)
falls, because the pair's output conductance loads the tank), followers at
twice the current (no change), and injectors at 175 uA of line current (gain
and IIP3 both fall as RA's current drops). None raised the gain above 1.6 dB.

The limit is held by the second-order transconductance of the even-order pair
per unit of the capacitance and conductance it puts on node X. The pair's
output conductance at l = 0.15 um limits the tank's loaded Q near 3.5, and the
injectors' gates add half of the capacitance at X. The next attempt belongs
with the corner work, because the gm pair and quad must be rebalanced for the
1.62 V stack in any case.

Attempt 4
---------

The fourth attempt redesigned the pre-stage to the kernel budget in the
design notes, on the stack with IF current sources and on the drawn core's
extraction. The even-order pair is cascoded at X by one common-gate device
with a wide-swing replica under its bias diode, so the diode sees the pair's
VDS and the pair's current no longer follows the supply (1.008 and 1.100 mA a
device at 1.62 and 1.98 V). The pair carries 1.06 mA a device. The main pair
drains see RA of 400 ohm with 1.3 kohm across them, so the common-mode load
is 1.6 times the differential one. The injectors are 1.5 times wider, Cx is
0.4 pF, and the tank (2.9 nH, Rd 12 kohm) leads by 54 degrees at 4.9 GHz to
offset the lag of the cascode node, the drains and the followers.

The linearizer bench at tt on the extraction gives an IIP3 of +7.60 dBm with
LINEN high and +1.59 dBm with LINEN low, every step within 3.00 to 3.01, so
the gain is 6.01 dB. The cancelling vector at -33 dBm is 0.953 of I at 165.4
degrees (residual 0.252) on the lower sideband and 0.969 at 166.2 degrees
(residual 0.239) on the upper one. Every corner undershoots, because C/I falls
to about 0.56 at ff_hot and 0.65 at ss_hot (kernel runs on the step with
1.9 kohm across the drains), so no overshoot at tt could keep every corner on
one side of full cancellation.

Against the budget, the factor that fell shortest is the phase, 14 degrees
from opposition, which alone holds the residual near 0.24. Z_X reached
332 ohm against about 650 ohm, because the tank must lead by 54 degrees.
A2 of the even-order pair is 2.91 1/V against 6.5, and the pre-stage's share
of the LINEN-low IM3 rose to 0.52 against 0.2 or less. A1 fell to 1.22 at tt
and 0.99 at ss_hot, which is why the conversion gain misses at ss_hot.
