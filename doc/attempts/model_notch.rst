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

Each attempt changed the circuit of 991e82c and was measured at tt, after
``make deps layout model``, by::

   signoff sim signoff/mobkern.toml linearizer --corner tt --samples 0 --out build/attempt_N_lin
   signoff sim signoff/mobkern.toml model --corner tt --out build/attempt_N_model

The linearizer figures come from the schematic with the extracted pre-stage
core (the linearizer bench). The notch, the sweep IIP3 and the model errors
come from the model fitted at tt (the model bench), and the conversion gain
and supply current from the model bench's transistor run at -33 dBm with
LINEN high. The starting figures of the model bench come from the same
command on 991e82c itself (``--out build/start_model``). No change was kept.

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
  AC run at X), a better trade than Ld gives.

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
     - no figure (bench error), 15.5 read from its records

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
     - +10.63, from the records
     - 0.009, from the records
     - 0.41, from the records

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
The model bench stopped with an error, so it gave no figure. Gear
integration stalled ("Timestep too small") at +1 and +5 dBm, well above the
model's 1 dB compression near -10 dBm, and the bench fails on any ngspice
error line. The records of the other 44 levels, read with the bench's own
functions (``measure_level`` and ``model_fit.sweep``), give 15.5 dB at
-22 dBm on the lower sideband and 19.6 dB at -21 dBm on the upper one.

Because attempt 2 reaches the row's depth, no third attempt was made, and
the two-tone bench was run at the other corners on the circuit of attempt 2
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
cosine. Buying the magnitude back with even-order and injector current costs
2.3 mA of supply (about 23.2 mW at tt against the 20 mW row) and 1.0 dB of
conversion gain at ss_hot, and leaves tt 0.06 dB above its 10 dB limit.
