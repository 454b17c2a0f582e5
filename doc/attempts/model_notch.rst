Attempts on model_notch
=======================

The row asks for an IM3 notch at least 10 dB deep below the 3:1 line in the
model's level sweep at tt (-40 to +5 dBm a tone in 1 dB steps, the shallower
sideband counting). The model is fitted to the kernels of the transistors at
-33 dBm, so it has a notch only where the circuit's cancellation overshoots
and the residual third-order vector 1 + C/I opposes the model's fifth-order
term. The circuit at commit 991e82c undershoots. Its cancelling vector C
(the IM3 with LINEN high less that with LINEN low) is 0.952 of the LINEN-low
vector I at 165.4 degrees on the lower sideband and 0.969 at 166.2 degrees
on the upper one (design notes, Linearizer at every corner), so the
fifth-order term adds to the residual. The model bench on 991e82c reads no
notch and a sweep IIP3 of +7.37 dBm.

Attempts 1 and 2 changed the circuit of 991e82c. Attempt 3 and a second
model bench run of attempt 2 changed that of 359c9ec, whose circuit is the
same and whose model bench runs a sweep level that stalls at a 2 ps step
again at 1 ps. Each attempt was measured at tt, after ``make deps layout
model``, by::

   signoff sim signoff/mobkern.toml linearizer --corner tt --samples 0 --out build/attempt_N_lin
   signoff sim signoff/mobkern.toml model --corner tt --out build/attempt_N_model

The linearizer figures come from the schematic with the extracted pre-stage
core (the linearizer bench). The notch, the sweep IIP3 and the model errors
come from the model fitted at tt (the model bench), and the conversion gain
and supply current from the model bench's transistor run at -33 dBm with
LINEN high. The starting figures of the model bench come from the same
command on 991e82c itself (``--out build/start_model``). The linearizer run
of attempt 3 added ``-j 2``. No change was kept.

Choosing the changes
--------------------

C is the sum of two parts, which two-tone runs separate by reading A3 at the
gm pair gates in both LINEN states. One is the change of the pre-stage's own
third-order kernel with LINEN, 0.775 of I at 135.5 degrees at 991e82c. The
other is the gm pair's tail cross term, 0.479 of I at -140.2 degrees. Ld, the
even-order line and the injector line scale and turn both parts together while
the injectors stay saturated, so C/I follows Z_X. The sensitivities below were
read at tt with scratch decks built from the linearizer bench (the whole mixer
with the extracted core, two tones at -33 dBm in both states, 160 ns with a
100 ns window), which reproduce the bench's C/I at 991e82c within 0.003 and
0.2 degrees. Device currents and VDSAT margins below come from
operating-point runs of the same decks.

* Ld shortened from 2.9 to 2.5 nH turns C/I by +11.5 degrees and keeps 0.65
  of its magnitude, because abs(Z_X) falls as the cosine of the tank's lead.
* The even-order line at 75 uA instead of 50 uA raises abs(C/I) by 14% and
  turns it by +2.9 degrees. Beyond 100 uA the pair's A2 no longer grows.
* The injector line at 175 uA instead of 125 uA raises abs(C/I) by 12%.
* Rd ten times longer raises abs(Z_X) by 9% for 1.7 degrees less lead (an
  AC run at X), a better trade than Ld gives. Removing Rd is worse than a
  240 um one. On the circuit of attempt 2 it gives C/I of 1.027 at -179.9
  degrees instead of 1.093 at 177.4.
* Each uA of the even-order line costs 41 uA of supply (2.07 mA from 50 to
  100 uA), because each device of the even-order pair carries about 21 times
  the line. The injector line from 125 to 200 uA costs 0.24 mA.

The target was read from the model, because its fifth-order term does not
follow the transistors'. The model fitted on 991e82c was swept from -40 to
-8 dBm in scratch runs of the model bench's sweep deck, with its even-order
kernels (a2e and a3e) multiplied by one complex factor. Its notch is deepest
where the residual points near 150 degrees. A model C/I of 1.089 at 177.4
degrees gave 21.7 dB at -21 dBm, while 1.104 at -179.4, 1.070 at 175.7 and
1.049 at 174.8 degrees each left at least one sideband under 10 dB. The model
reads C/I 0.9 degrees below the transistors (164.6 against 165.5 on 991e82c),
so the circuit's target was about 1.09 at 178.3 degrees.

Records
-------

.. list-table::
   :header-rows: 1
   :widths: 8 40 20 12 8 12

   * - Attempt
     - Change at tt
     - C/I, lower and upper
     - IIP3 high and low (dBm)
     - Gain (dB)
     - notch_db
   * - 1
     - Ld 2.55 nH, even-order line 100 uA (2.08 mA a device), injector line
       250 uA (1.15 mA a device)
     - 0.462 at -179.0, 0.459 at 178.7
     - +3.79, +1.21
     - 2.58
     - 0
   * - 2
     - Ld 2.72 nH, Rd 240 um long instead of 24 um (about 120 kohm),
       even-order line 100 uA (2.08 mA a device), injector line 200 uA
       (0.97 mA a device)
     - 1.091 at 177.3, 1.109 at 177.7
     - +10.88, +1.69
     - 9.19
     - 15.5
   * - 3
     - Ld 2.68 nH, Rd 240 um long, injector line 200 uA, even-order line
       left at 50 uA
     - 0.873 at 174.3, 0.886 at 174.7
     - +9.58, +1.69
     - 7.89
     - 0

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Circuit
     - Conversion gain, -33 dBm (dB)
     - Supply current (mA)
     - Sweep IIP3 (dBm)
     - cg_error_db
     - iip3_error_db
   * - 991e82c
     - 10.26
     - 10.58
     - +7.37
     - 0.010
     - 0.26
   * - Attempt 1
     - 9.71
     - 13.03
     - +4.07
     - 0.010
     - 0.14
   * - Attempt 2
     - 10.06
     - 12.89
     - +10.63
     - 0.009
     - 0.41
   * - Attempt 3
     - 10.06
     - 10.82
     - +9.66
     - 0.009
     - 0.26

Attempt 1 was aimed with single-tone runs that read only A2 of the
even-order pair at the gm pair gates, which predicted C/I of 1.10 at 180.6
degrees. The phase came out as predicted, but the magnitude halved. At
250 uA of line current the injectors sit 0.05 V above VDSAT at the operating
point, and their own cross term turned the pre-stage's part of C by -10
degrees and cut it from 0.775 to 0.454 of I. The model follows the
transistors (IIP3 within 0.14 dB at -33 dBm) and shows no notch.

Attempt 2 keeps the injectors 0.13 V above VDSAT and takes the missing
magnitude from Rd. The two-tone scratch runs predicted 1.093 at 177.4
degrees, and the bench reads 1.091 at 177.3. The LINEN-high steps are 2.66
to 2.81, because the transistors' fifth-order term now opposes the residual.
On 991e82c the model bench stopped with an error, because gear integration
stalled ("Timestep too small") at +1 and +5 dBm, well above the model's 1 dB
compression near -10 dBm, and the bench fails on any ngspice error line. On
359c9ec the bench runs both levels again at a 1 ps step and completes
(``--out build/attempt_2_model_again``). It reads 15.5 dB at -22 dBm on the
lower sideband and 19.6 dB at -21 dBm on the upper one, the figures read
before from the records of the other 44 levels.

Attempt 2 draws 12.89 mA at tt, which is 23.2 mW against the enabled_power
row's 20 mW at tt (at most 11.11 mA at 1.8 V), so attempt 3 looked for the
overshoot with the supply at 11.0 mA or less. That leaves 0.4 mA over
991e82c, which buys under 10 uA of even-order line. The injector line is
cheap but stops helping near 200 uA. At 215 uA, with the even-order line at
53 uA and Ld 2.72 nH, C/I stays at 0.870 at 173.7 degrees for 10.98 mA, and
at 240 uA the injectors leave saturation and C/I falls to 0.57. With the
even-order line at 50 uA, Ld 2.72 nH and Rd removed, C/I is 0.858 at 175.5
degrees (all scratch runs). Attempt 3 therefore keeps the injector line and
Rd of attempt 2, leaves the even-order line at 50 uA and turns C/I with Ld
alone. The scratch runs predicted 0.874 at 174.3 degrees and 10.82 mA, and
the bench reads 0.873 at 174.3. The model bench reads no notch on either
sideband and a sweep IIP3 of +9.66 dBm, and the supply is 10.82 mA
(19.5 mW at tt, within the power row). The residual is 0.16 of I against
0.25 on 991e82c, but C/I stays under 1, so the model's fifth-order term
still adds to it. The bench ran the -22 dBm level again at 1 ps. Because
attempt 3 has no notch, neither the other corners nor the wakeup bench were
run on it.

The two-tone bench was run at the other corners on the circuit of attempt 2
(``signoff sim signoff/mobkern.toml twotone --corner
ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 2 --out
build/attempt_2_corners``, schematic with the extracted pre-stage core). At
tt the linearizer bench's LINEN-high state runs the same levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - Conversion gain, lowest level (dB)
     - IM3 slope
   * - tt
     - +10.88
     - 10.06
     - 2.66
   * - ss_cold
     - +4.13
     - 11.79
     - 2.87
   * - ss_hot
     - +2.31
     - 4.31
     - 3.00
   * - ff_hot
     - +8.65
     - 10.96
     - 3.32
   * - ff_cold
     - +6.25
     - 11.50
     - 2.97

On the circuit of 991e82c the same rows read a conversion gain of 5.30 dB at
ss_hot and a worst IIP3 of +2.53 dBm at ss_cold (project overview, Results,
from the clean-clone CI run on 2ae36f9, whose circuit is the same). Attempt 2
raises ss_cold by 1.6 dB of IIP3 and costs 1.0 dB of gain at ss_hot.

The model's notch also says little about the transistors' own. At -20 dBm
the transistors' IM3 in attempt 2 lies 5.2 dB above the 3:1 line through
their IM3 at -36 dBm, and the model's lies 6.4 dB below its own, so the
model's fifth-order term is far weaker than the circuit's, as it is on 991e82c
(2.1 dB above against 0.4 dB below).

What limits the notch is the tank's lead, which costs abs(Z_X) as its
cosine, and the supply that buys the magnitude back. The injector line
helps only up to about 200 uA, where the injectors keep 0.13 V over VDSAT,
so the rest must come from the even-order line at 41 uA of supply for each
uA. With the supply at 11.0 mA or less, abs(C/I) stops near 0.87 at
174 degrees. Attempt 2 reaches 1.09 with 2.3 mA more (about 23.2 mW at tt
against the 20 mW row) and 1.0 dB less conversion gain at ss_hot, and
leaves tt 0.06 dB above its 10 dB limit. A notch within the power row needs
the current taken from elsewhere in the mixer or a larger C from the same
current.
