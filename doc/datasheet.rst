Mobkern datasheet
=================

Mobkern is a double-balanced downconversion mixer macro for SKY130 (sky130A).
It converts a differential RF input at 2.45 GHz to an IF near 50 MHz with an
LO at 2.400 GHz. Its IIP3 is raised by the interaction of two second-order
kernels. An even-order pair in the pre-stage puts a common-mode current at the
second harmonic into an RLC tank near 4.9 GHz, and the tank voltage is added
as a common mode at the gates of the Gilbert transconductance pair. Through
the pair's tail node its product with the differential signal is a third-order
term that opposes the cascade's own (Asghari and Yavari, "Using interaction
between two nonlinear systems to improve IIP3 in active mixers", Electronics
Letters 50(2), equation 3).

At tt the macro converts 10.26 dB and reaches an IIP3 of +7.62 dBm, of which
the linearizer gives 6.04 dB, for 19.05 mW at 1.8 V (run A under Electrical
characteristics). It is not signed off. Its sign-off run ends SIGNOFF OPEN,
because the conversion gain falls to 5.30 dB at ss_hot against the
specification's 10 dB, and because the Verilog-A model, which matches the
transistors' gain within 0.05 dB at every corner and their IIP3 within
0.26 dB at tt, shows no IM3 notch in its level sweep. Only the pre-stage core
is drawn. Every miss is listed under Limits not met.

Design
------

::

    RFP, RFN --> termination --> pre-stage --> gm pair --> quad --> IF load --> IFP, IFN
                                 main pair,    tail node    ^
                                 even-order                 LOP, LON
                                 pair, tank
    EN, LINEN --> bias --> line currents to every stage, LOBIAS to the quad

The pre-stage is a differential common-source main pair in strong inversion,
loaded by 400 ohm to VDD on each drain and 1.3 kohm across the drains, so that
its common-mode load is 1.6 times its differential load (250 ohm). Source
followers drive the gm pair gates through coupling capacitors. The even-order
pair takes the same RF input through its own coupling capacitors. Its drains
are tied under one cascode, whose drain (node X) carries the tank (Ld, Rd and
Cd to VDD). PMOS injectors, AC-coupled to X, add the tank's voltage as a
common-mode current to the main pair drains. The tank leads by about 54
degrees at 4.9 GHz, which offsets the lag of the cascode node, the drains and
the followers.

The gm pair runs on a simple tail mirror with a 3.2 pF tail capacitor, and the
switching quad carries the whole pair current. The IF load is a poly resistor
of 630 ohm to VDD on each side with a PMOS current source that carries about
half of each side's current, so the drop on the resistor stays near 0.45 V at
every corner. The bias cell is a beta multiplier on an n+ diffusion reference
with a start-up gated by EN. It feeds a line current to every stage and sets
the quad's gate bias LOBIAS at 0.995 of VDD, clamped near 1.91 V at 1.98 V.
LINEN switches the even-order pair's bias line.

The circuit is hand-written SPICE under ``cells/``. The tank inductor is a
lumped model of 2.9 nH with Q = 10 at 4.9 GHz, because the PDK has none (see
Application notes). The main devices are listed below with their currents from
the operating-point run of the design notes (Operating point, schematic, tt,
1.8 V, 27 C), which records no commit.

.. list-table::
   :header-rows: 1

   * - Device
     - Instance
     - W / L (um), fingers
     - Current a device at tt
   * - main pair, NMOS
     - xm3a, xm4a
     - 32 / 0.15, 16
     - 1.881 mA
   * - even-order pair, NMOS
     - xm1a, xm2a
     - 168 / 0.15, 84
     - 1.061 mA
   * - cascode at X, NMOS
     - xm9a
     - 84 / 0.15, 42
     - 2.122 mA
   * - injectors, PMOS
     - xm5a, xm6a
     - 96 / 0.15, 48
     - 0.652 mA
   * - followers, NMOS
     - xm7a, xm8a
     - 20 / 0.15, 10
     - 0.377 mA
   * - gm pair, NMOS
     - xm1, xm2 (gm_pair)
     - 40 / 0.25, 8
     - 1.519 mA
   * - tail mirror, NMOS
     - xmt (gm_pair)
     - 1584 / 0.5, 132
     - 3.038 mA
   * - quad, NMOS
     - xm1 to xm4 (quad)
     - 48 / 0.15, 8
     - 0.760 mA, both gates at LOBIAS
   * - IF sources, PMOS
     - xsp, xsn (if_load)
     - 288 / 0.25, 36
     - 0.772 mA

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFP, RFN
     - input
     - RF from a 100 ohm differential source. Each pin is terminated on chip
       by a poly resistor to VSS, so it sits at 0 V, and is AC-coupled by
       1 pF to the main pair and by 1 pF to the even-order pair.
   * - LOP, LON
     - input
     - LO at 2.400 GHz from 50 ohm on each side. Each pin drives a 0.1 pF
       capacitor into a quad gate and has no DC path on chip.
   * - IFP, IFN
     - output
     - IF, differential, DC level 1.16 to 1.57 V over the corners, for a
       next stage of 250 fF on each pin and no DC load
   * - EN
     - input
     - Enable, CMOS level, active high. Low cuts the reference and pulls every
       bias line to a rail.
   * - LINEN
     - input
     - Linearizer enable, CMOS level, active high. Low unbiases the
       even-order pair.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - RF tones (characterised at these only)
     - 2.450
     -
     - 2.460
     - GHz
   * - LO frequency
     -
     - 2.400
     -
     - GHz
   * - LO drive, square wave from 50 ohm on each side, 40 ps edges
     -
     - 0.8
     -
     - V peak to peak a side
   * - RF level a tone, LINEN high (two-tone testbench)
     - -36
     -
     - -30
     - dBm
   * - RF level a tone, LINEN low
     - -33
     -
     - -27
     - dBm
   * - IF load on each pin, to VSS
     -
     - 250
     -
     - fF
   * - EN and LINEN, driven through 1 kohm
     - VSS
     -
     - VDD
     -

RF levels are available power from the 100 ohm source, and no level above
those in the table was simulated. The five corners of the specification are
listed below. Resistor and capacitor corners follow the PDK's high and low
models, and signoff sets the temperature and supply of each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - low
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - high
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - low

Electrical characteristics
--------------------------

Unless a row says otherwise, EN and LINEN are high and the conditions are
those of the table above. Conversion gain is the differential IF amplitude at
50 MHz over the differential RF amplitude at the pins at 2.45 GHz. IIP3 is
read from a coherent two-tone transient at 2.450 and 2.460 GHz, IM3 at 40 and
70 MHz, as the worse sideband and level, and is quoted only where every IM3
step lies within 2.5 to 3.5 dB/dB. The runs are these:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - View
   * - A
     - ``signoff run signoff/mobkern.toml`` in ``.ci/run`` on a clean
       clone, 1265 s in all on the shared 8-core machine, SIGNOFF OPEN
     - b3096d4
     - pre-stage core extracted, other blocks schematic
   * - B
     - ``signoff run signoff/prestage_core.toml`` in the same CI run,
       SIGNOFF PASS
     - b3096d4
     - pre-stage core alone, extracted
   * - C
     - ``signoff sim signoff/mobkern_schematic.toml headroom --corner C`` at
       each corner (design notes, Stack budget)
     - 2ae36f9
     - schematic
   * - D
     - ``make linearizer-corners``, and at ff_hot ``signoff sim
       signoff/mobkern.toml linearizer --corner ff_hot --samples 0 --out
       build/linearizer_clamp`` (design notes, Linearizer at every corner)
     - 0012b7f, ff_hot on 2ae36f9
     - pre-stage core extracted, other blocks schematic
   * - E
     - ``make mismatch``, 30 samples at seed 7 (design notes, Mismatch)
     - 0012b7f
     - pre-stage core extracted, other blocks schematic
   * - F
     - ``make crossings`` (design notes, Corner crossings)
     - 0012b7f
     - pre-stage core extracted, headroom step schematic
   * - G
     - The model bench of run A (bench ``model``), at the five corners
     - b3096d4
     - model fitted to the pre-stage core extracted and the other blocks
       schematic, against those transistors
   * - H
     - ``make wakeup-characterisation CORNERS="tt ss_cold ss_hot ff_hot
       ff_cold"`` (design notes, Wake-up characterisation)
     - 08bab58
     - pre-stage core extracted, other blocks schematic

The circuits of 2ae36f9, efa269a and b3096d4 are the same. That of 0012b7f differs in
the LOBIAS network alone, a divider without the clamp that 2ae36f9 added. Its
IIP3 with LINEN high in run D lies within 0.08 dB of run A's at tt, ss_cold,
ss_hot and ff_cold, and at ff_hot, where the clamp acts, the linearizer
testbench was run again on 2ae36f9. Run A is the clean-clone CI run whose
figures the project overview (Mobkern, Results) quotes. Its values file
labels every figure "schematic", although the pre-stage core in it is the
extraction (capacitance only). The IF bandwidth and start-up testbenches
contain no pre-stage, so their figures are schematic throughout. No figure
below comes from the model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Run
   * - Conversion gain, two-tone, lowest level
     - 5.30 (ss_hot), missed
     - 10.26
     - 11.87 (ss_cold)
     - dB
     - at least 10
     - A
   * - Conversion gain, single tone at -30 dBm
     - 5.30 (ss_hot), missed
     - 10.26
     - 11.88 (ss_cold)
     - dB
     - at least 10
     - A
   * - IIP3
     - +2.53 (ss_cold)
     - +7.62
     - +10.03 (ff_cold)
     - dBm
     - at least -3
     - A
   * - IM3 step slope, farthest from 3
     - 3.01 (tt)
     - 3.01
     - 3.07 (ff_cold)
     - dB/dB
     - 2.5 to 3.5
     - A
   * - IIP3 over 8 mismatch samples at tt
     - +6.44
     - 0.48 dB sigma
     - +8.13
     - dBm
     - at least -3
     - A
   * - IIP3 over 30 mismatch samples at tt
     - +5.99
     - +7.40 mean, 0.61 dB sigma
     - +8.27
     - dBm
     -
     - E
   * - Linearizer gain, IIP3 with LINEN high over LINEN low
     - 2.64 (ss_hot)
     - 6.04
     - 8.45 (ff_cold)
     - dB
     - at least 6, at tt only
     - A at tt, D elsewhere
   * - IF bandwidth, 3 dB, with the quad held and 250 fF a pin
     - 147.2 (ss_cold)
     - 183.5
     - 244.9 (ff_cold)
     - MHz
     - at least 100
     - A, schematic
   * - Supply current, enabled, LO running
     - 8.18 (ss_cold)
     - 10.58
     - 12.43 (ss_hot)
     - mA
     -
     - A
   * - Enabled power, LO running, bias included
     - 13.24 (ss_cold)
     - 19.05
     - 23.06 (ff_cold)
     - mW
     - at most 20, at tt only
     - A
   * - IF common mode, enabled
     - 1.160 (ss_hot)
     - 1.361
     - 1.569 (ff_cold)
     - V
     -
     - A
   * - Headroom, smallest VDS over VDSAT in the stack at -27 dBm
     - 0.109 (ff_hot, quad)
     - 0.141
     - 0.143 (ss_cold)
     - V
     - at least 0.1 (project row)
     - C, schematic
   * - Q of the even-order bias loop at NEVEN
     - 0.248 (tt)
     - 0.248
     - 0.450 (ss_cold)
     -
     - at most 1.1 (project row)
     - A
   * - DSB noise figure, estimate from .noise with the quad held
     -
     - 28.7, missed
     -
     - dB
     - at most 15 (stretch)
     - A, tt only

The two-tone gain is the lowest of the three levels, which agree within 0.01
dB at every corner. The enabled power and supply current at corners other than
tt are printed by the wake-up testbench of run A, whose row judges power at tt
alone. The noise figure is an estimate, because ngspice has no periodic noise
analysis. It folds the RF path's noise factor with the quad held in each
switching state (17.9 dB at tt) over the LO harmonics and adds the IF part,
both from .noise.

.. figure:: plots/conversion_gain.png

   Conversion gain over the five corners against the specification's 10 dB,
   from run A (``build/signoff/mobkern/spec/values.csv`` on b3096d4, drawn by
   ``make datasheet-plots``). Pre-stage core extracted, other blocks
   schematic.

Limits not met
--------------

The rows and cases below miss a limit of the specification or of the project.
Every binding row and crossing among them stands in the open items of the
sign-off configuration, and no release is cut while one does. The stretch rows
are printed and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row or case
     - Limit
     - Figure
     - Run
   * - conversion_gain at ss_hot (binding)
     - at least 10 dB at every corner
     - 5.30 dB
     - A
   * - function at ss_hot
     - at least 10 dB at every corner
     - 5.30 dB
     - A
   * - function at tt_low (tt, 1.8 V, 27 C, low passives)
     - at least 10 dB
     - 8.52 dB
     - F
   * - function at ss_cold_low (ss, 1.62 V, -40 C, low passives)
     - at least 10 dB
     - 9.39 dB
     - F
   * - function at ff_low_hot (ff, 1.62 V, 85 C, high passives)
     - at least 10 dB
     - 9.63 dB
     - F
   * - function at fs (1.8 V, 27 C)
     - at least 10 dB
     - 9.998 dB
     - F
   * - enabled power at tt_low
     - at most 20 mW
     - 21.91 mW
     - F
   * - quad margin over VDSAT at ff_low_hot (headroom, project row)
     - at least 0.1 V
     - 0.061 V
     - F, schematic
   * - model_notch at tt (binding)
     - at least 10 dB
     - no notch (0 dB)
     - G, model
   * - nf_dsb_estimate (stretch)
     - at most 15 dB
     - 28.7 dB
     - A

The gain at ss_hot is the product of a pre-stage gain A1 of 0.92 and a stack
gain B1 of 2.0, against 1.22 and 2.68 at tt (kernel run of the design notes,
extraction, which records no commit). The main pair at l = 0.15 um runs in
velocity saturation, so its gm follows the process rather than its bias, and
the poly load is 21% lower at ss_hot than at ss_cold. Three attempts on the IF
load and the stack bias reached 10.96 dB at ss_hot only by raising every
corner by about 5.4 dB. The doubled IF swing then took the linearizer gain at
tt to 3.91 dB and the headroom over mismatch below its limit, so none of them
is in the design. A gain that holds over the corners needs a change of
architecture. The crossings miss the gain for the same reason. At tt_low the
reference resistor is 10% low and every line current follows it, which raises
the power to 21.91 mW. At ff_low_hot the LOBIAS clamp does not act, and the
quad keeps 0.061 V over VDSAT. The crossing runs were made on 0012b7f, before
the LOBIAS network was changed, and were not repeated on the circuit as it
stands.

The model's level sweep shows no IM3 notch, because the circuit's
cancellation undershoots at tt (C/I of 0.954 at 165.7 degrees) and the model
is fitted to it. Three attempts, recorded in ``doc/attempts/model_notch.rst``,
turned and raised C/I at tt through the tank, Rd and the line currents. A C/I
of 1.09 at 177 degrees gives the model a notch of 15.5 dB, but it needs
2.3 mA more supply current (about 23.2 mW at tt against the 20 mW row) and
loses 1.0 dB of gain at ss_hot. Within the power row C/I stops near 0.87 at
174 degrees, which gives no notch.

Three further figures fall short of a limit at corners or samples where the
specification does not apply it. The linearizer gain meets its 6 dB at tt by
0.04 dB and is 2.64 to 4.70 dB at ss_cold, ss_hot and ff_hot. In run E the
conversion gain of some mismatch samples at tt falls to 9.90 dB, while the
gain row is judged without mismatch. The enabled power is 20.13 mW at ss_hot,
20.21 mW at ff_hot and 23.06 mW at ff_cold (run A), where the specification
sets no power limit.

Linearizer
----------

With LINEN low the even-order pair is unbiased and the mixer runs as a plain
cascade. The table gives IIP3 in both states and the cancelling IM3 vector C
(LINEN high less LINEN low) over the LINEN-low vector I, read at -33 dBm on
the lower sideband. Full cancellation is C/I = -1, and the IIP3 gain is close
to 10 log10 of one over the residual abs(1 + C/I).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, LINEN high (dBm)
     - IIP3, LINEN low (dBm)
     - Gain (dB)
     - C/I
     - Residual
     - Run
   * - tt
     - +7.62
     - +1.58
     - 6.04
     - 0.950 at 165.6 degrees
     - 0.250
     - A
   * - ss_cold
     - +2.51
     - -1.62
     - 4.14
     - 0.861 at 157.9 degrees
     - 0.382
     - D
   * - ss_hot
     - +7.38
     - +4.74
     - 2.64
     - 0.761 at 148.4 degrees
     - 0.532
     - D
   * - ff_hot
     - +3.92
     - -0.78
     - 4.70
     - 0.694 at 170.6 degrees
     - 0.335
     - D, on 2ae36f9
   * - ff_cold
     - +10.11
     - +1.66
     - 8.45
     - 0.879 at -175.7 degrees
     - 0.140
     - D

Every corner undershoots (abs(C/I) under 1), so no IM3 notch lies inside the
two-tone levels and every step slope stays within 2.99 to 3.07. The IIP3 with
LINEN high is above that with LINEN low and above -3 dBm at every corner. The
even-order pair's mismatch adds almost nothing to the IIP3 spread, which comes
from the other devices (design notes, Mismatch, a schematic run at one level).
At tt the conversion gain with LINEN low is 10.22 to 10.25 dB over the levels
(run A), against 10.26 dB with LINEN high. The supply current with LINEN low
was not simulated.

Behavioural model
-----------------

``model/mobkern.va`` holds a Verilog-A model of the macro for system
simulation, written as the Volterra cascade of the letter above (its
equations 2 and 3). ``model/mobkern.spice`` wraps its three modules in a
subcircuit ``mobkern`` with the macro's pins. OpenVAF compiles it (``make
model`` writes ``build/model/mobkern.osdi``), and ngspice loads it with
``pre_osdi`` in the control block. The model is continuous in time and uses
no events.

.. list-table::
   :header-rows: 1

   * - Module
     - Behaviour
   * - ``mobkern_prestage``
     - RF pins as rin in parallel with cin, and rcm to VSS. The differential
       gate drive is A1 through one pole fp, plus A3 acting on the cube of
       that pole's output, with an extra A3 part switched by LINEN. The
       gate common mode is A2 acting on the square of the input, split into a band
       at 2w and a band at dw. At 2w the main pair's share is flat and the
       even-order pair's share passes a band-pass resonator at ftank with
       quality qtank, switched by LINEN. The drive is limited as
       vdmax tanh(vd/vdmax).
   * - ``mobkern_gilbert``
     - The gm pair and quad. The pair current is B1 vd + B3 vd^3 + B2(vc) vd,
       where B2 carries the tail interaction at 2w and at dw. It is limited
       as imax tanh(i/imax) and commutated by tanh(V(LOP,LON)/vlo).
   * - ``mobkern_ifload``
     - The IF load as one pole, rl with cl across the IF pins about the IF
       common mode, and the enabled supply current idd.

A kernel whose measured phase is not explained by a pole of the model is
written as c + jq at its band's centre and built from the signal and its
time derivative, which holds within the 10 MHz spread of a two-tone band.
EN and LINEN act through smooth thresholds at VDD/2. The model has no
wake-up dynamics and no noise.

Fit
~~~

The model bench (``benches/model_bench.py``, the bench ``model`` of the
sign-off configuration) fits the parameters at each corner to the
transistors of that corner, with the pre-stage core extracted, and writes
them as ``.model`` cards in ``model_<corner>.spice`` in its run folder.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Transistor run
   * - a1, fp, a3c, a3q and the A2 gains
     - Two-tone transient of the whole mixer at -33 dBm a tone, with LINEN
       high and low, read at the pins and at the gm pair gates. The LINEN-low
       kernels set the main pair's share and the difference sets the
       even-order pair's.
   * - ftank, qtank
     - AC impedance at the tank node X from 3.5 to 6.5 GHz, fitted as a
       parallel RLC
   * - rin, cin
     - Pin voltage of the -33 dBm run against its source
   * - b1, b3c, b3q, b2 gains
     - gm pair, quad and IF load driven at the gates: a two-tone run, and
       runs with a common mode at 4.91 GHz and at 10 MHz beside a tone at
       2.45 GHz
   * - rl, cl
     - AC impedance across the IF pins, 10 to 310 MHz
   * - vdmax
     - One tone at +5 dBm, the gate tone matched by the limited model
   * - imax, idd
     - DC current of the tail mirror, and the supply current of the -33 dBm
       run

The tanh limits add their own cube to A3 and B3 at small signal, and that
cube is added back into a3c and b3c, so that the small-signal kernels of the
fitted model stay those of the transistors. No parameter is set by hand.

.. list-table:: Fitted values (run G)
   :header-rows: 1

   * - Corner
     - ftank
     - qtank
     - rl
     - cl
     - vdmax
     - imax
     - idd
   * - tt
     - 5.561 GHz
     - 5.15
     - 573.9 ohm
     - 738.6 fF
     - 0.323 V
     - 3.041 mA
     - 10.58 mA
   * - ss_cold
     - 5.466 GHz
     - 5.15
     - 737.5 ohm
     - 826.8 fF
     - 0.298 V
     - 2.398 mA
     - 8.18 mA
   * - ss_hot
     - 5.602 GHz
     - 4.86
     - 603.1 ohm
     - 665.1 fF
     - 0.286 V
     - 3.752 mA
     - 12.43 mA
   * - ff_hot
     - 5.523 GHz
     - 5.49
     - 523.3 ohm
     - 817.9 fF
     - 0.350 V
     - 2.828 mA
     - 10.21 mA
   * - ff_cold
     - 5.682 GHz
     - 5.17
     - 391.1 ohm
     - 654.2 fF
     - 0.325 V
     - 3.141 mA
     - 11.65 mA

Accuracy
~~~~~~~~

Run G is the model bench of the sign-off run, at the five corners. The model
is simulated with the same sources and loads as the transistors, at -33 dBm a
tone with LINEN high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conversion gain, model
     - Conversion gain, transistors
     - Difference
     - Limit
   * - tt
     - 10.246 dB
     - 10.256 dB
     - 0.010 dB
     - at most 1 dB
   * - ss_cold
     - 11.828 dB
     - 11.876 dB
     - 0.047 dB
     - at most 1 dB
   * - ss_hot
     - 5.293 dB
     - 5.300 dB
     - 0.007 dB
     - at most 1 dB
   * - ff_hot
     - 11.161 dB
     - 11.160 dB
     - 0.001 dB
     - at most 1 dB
   * - ff_cold
     - 11.664 dB
     - 11.681 dB
     - 0.017 dB
     - at most 1 dB

At tt the IIP3 at -33 dBm is +7.37 dBm from the model and +7.63 dBm from the
transistors, 0.26 dB apart against the specification's 2 dB. Read back from
the fitted model, every kernel lies within 1.3% and 0.7 degrees of the
transistors' at every corner, except B3 at ff_cold (3.4%) and the phase of
B1, which the model puts 18 to 22 degrees early. That phase is common to the
tone and its products, so neither gain nor IIP3 sees it.

.. figure:: plots/level_sweep.png

   Fundamental and lower IM3 at the IF against available power a tone, from
   the model fitted at tt (lines) and from the transistors (markers), with the
   1:1 and 3:1 lines through the three lowest levels. Run G, drawn by ``make
   datasheet-plots``.

The model's level sweep from -40 to +5 dBm gives an IIP3 of +7.37 dBm on the
lower sideband and +7.44 dBm on the upper, which meets the stretch goal of
+5 dBm. It shows no IM3 notch, so the row model_notch (at least 10 dB) is
not met. Because the cancellation at tt undershoots (C/I of 0.954 at 165.7
degrees), the fifth-order term adds to the residual third-order one, and IM3
rises faster than 3:1 from about -19 dBm. A notch would need the
cancellation to overshoot, and the recorded attempts to make it do so at tt
cost the enabled power row (Limits not met). The model's fifth-order term
comes only from the cascade of its fitted kernels and from its two limits,
and it is weaker than the transistors'. At -20 dBm their IM3 lies 2.1 dB
above the 3:1 line through their IM3 at -36 dBm and the model's 0.4 dB
below its own, so the model's sweep is optimistic from about -25 dBm on.
Above about -10 dBm the curves follow the two one-parameter limits, vdmax
and imax, and are indicative only.

Simulating with the model
~~~~~~~~~~~~~~~~~~~~~~~~~

Include ``model/mobkern.spice`` and the cards of one corner, and load the
OSDI file before the run:

.. code-block:: text

   .include model/mobkern.spice
   .include model_tt.spice
   xmixer vdd 0 rfp rfn lop lon ifp ifn en linen mobkern
   .options reltol=1e-6 abstol=1e-12 vntol=1e-10 method=gear
   .control
   pre_osdi build/model/mobkern.osdi
   tran 2p 320n 0 2p
   .endc

The tight tolerances resolve IM3 about 95 dB under the tone at -40 dBm. The
trapezoidal rule rings on the model's derivative states above about -18 dBm,
so gear is used, and an abstol under 1e-12 A stalls gear at the LO edges
near -4 dBm.

Power-down and wake-up
----------------------

With EN low the reference is cut, every NMOS line is pulled to VSS and every
PMOS line to VDD. LOBIAS is pulled to VDD as well, because a quad bias at VSS
would let the running LO put up to 2.4 V from a quad gate to its drain at 1.98
V (Design review, R8). The start-up is gated by EN and its sense node is held
at VSS while EN is low, so it cannot fight the power-down switches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Run
   * - Supply current, EN low, LO running, at ff_hot
     -
     -
     - 0.32
     - uA
     - at most 5, at ff_hot
     - A
   * - Supply current, EN low, at the six crossings
     - 0.0046 (tt_low)
     -
     - 0.171 (ff_low_hot)
     - uA
     -
     - F
   * - Largest quad gate to drain voltage, EN low, at ff_hot
     -
     -
     - 0.476
     - V
     -
     - A
   * - Wake-up, EN high to every bias current within 2% and IF common mode
       within 10 mV
     - 0.126 (ff_cold)
     - 0.182
     - 0.227 (ss_cold)
     - us
     - at most 1
     - A
   * - Reference current after a supply ramp, over its known-good value
     - 1.000
     - 1.000
     - 1.000
     -
     - 0.98 to 1.02
     - A, bias cell schematic

Power-down current is judged at ff_hot alone, the leakage worst case. In the
wake-up testbench EN rises with a 1 ns edge through 1 kohm while the LO runs,
and the slowest quantity to settle at every corner is the voltage across the
follower coupling capacitors. The start-up testbench ramps the supply of the
bias cell in 10 ns and in 10 us and compares each reference current with that
of a copy started at its operating point.

Wake-up was also characterised outside CI by ``make wakeup-characterisation``
(run H, commit 08bab58, schematic with the extracted pre-stage core) at the
five corners, with the LO running, with the LO stopped, and after a 200 ns
power-down, where EN falls 500 ns after its first rise and the coupling
capacitors start from the charge that they kept. Every bias line, the
voltage across Cc, the gm pair tail, the IF current source and the IF common
mode are timed from the EN edge into the bands of the wakeup row. The table
gives the slowest of them, which is the voltage across Cc in every case.

.. list-table:: Wake-up time from EN (run H)
   :header-rows: 1

   * - Corner
     - LO running
     - LO stopped
     - After 200 ns power-down
     - IF common mode, LO running
   * - tt
     - 182.2 ns
     - 182.3 ns
     - 172.4 ns
     - 139.8 ns
   * - ss_cold
     - 227.4 ns
     - 227.5 ns
     - 216.6 ns
     - 173.3 ns
   * - ss_hot
     - 174.8 ns
     - 174.8 ns
     - 167.9 ns
     - 144.8 ns
   * - ff_hot
     - 217.4 ns
     - 217.4 ns
     - 205.3 ns
     - 152.7 ns
   * - ff_cold
     - 126.4 ns
     - 126.5 ns
     - 119.5 ns
     - 102.9 ns

The LO changes no time by more than 0.5 ns. After a short power-down Cc and
the IF common mode settle 6 to 12 ns sooner than from a cold start, so a
system may cycle EN without waiting longer than after power-up. The bias
lines settle within 105 ns at every corner (the design notes list each line).

.. figure:: plots/wakeup.png

   Distance of each line from its final value, in units of its band, after
   EN rises at the slowest corner of each case. Run H, drawn by
   ``scripts/wakeup_plot.py``.

Application notes
-----------------

RF termination
~~~~~~~~~~~~~~

The RF pins are terminated on chip by one poly resistor from each pin to VSS,
100 ohm differential, and sit at 0 V. A source with a DC level must therefore
be AC-coupled off the macro. Every testbench drives the pins from 50 ohm on
each side with a 0 V common mode, and each pin carries an estimated 30 fF of
wiring. The input impedance at 2.45 GHz, and with it the return loss, was not
simulated, and the gate and coupling capacitance of the two pairs loads the
termination. The even-order pair sums its two drain currents, so a common-mode
signal at the pins reaches the tank directly, and the source should be well
balanced. The effect of an imbalance was not characterised.

LO drive
~~~~~~~~

The LO pins take a square wave at 2.400 GHz of 0.8 V peak to peak on each
side, in antiphase, from 50 ohm with 40 ps edges. Each pin drives a 0.1 pF
capacitor into a quad gate that sits on LOBIAS through 10 kohm. LOBIAS is
0.995 of VDD at 1.62 V and at tt and is clamped near 1.91 V at ff_hot. The
pins have no DC path on chip, so their DC level is that of the driver. Only
this drive was simulated. A sine LO, other amplitudes, LO leakage to the RF
and IF pins and LO noise were not characterised.

IF load
~~~~~~~

Each IF pin has 630 ohm of poly to VDD, a PMOS current source of about 0.77 mA
at tt, 0.3 pF to VDD, and 0.5 pF across the pair. Every figure was taken with
250 fF from each pin to VSS and no DC load. The IF common mode is 1.16 to 1.57
V over the corners. A next stage that draws DC current changes the current in
the 630 ohm resistors, and with it the IF common mode and the quad's margin
over VDSAT, which is 0.109 V at ff_hot. The next stage should therefore be
AC-coupled or present only a gate. The IF bandwidth, at least 147 MHz with 250
fF a pin, falls with a larger load.

Tank inductor
~~~~~~~~~~~~~

The PDK has no inductor, so Ld is a lumped model of 2.9 nH in series with the
resistance that gives Q = 10 at 4.9 GHz, with 15 fF from each end to
substrate. It sits outside the drawn core. An inductor must be supplied that
matches this model at 4.9 GHz. The MOS capacitance at node X sets most of the
tank capacitance, and the phase of C/I follows the tank, so an inductor of
another value or Q moves the linearizer gain.

Supply and enables
~~~~~~~~~~~~~~~~~~

Every testbench drives VDD from an ideal source, so supply impedance, ripple
and decoupling were not simulated. EN and LINEN drive CMOS inverters and were
driven only to the rails, through 1 kohm. The time for LINEN to take effect
was not simulated.

Layout
------

Only the pre-stage core (``prestage_core``) is drawn. Its layout is made by
``scripts/prestage_core_layout.py`` from the schematic with klayout.db and
measures 106.10 by 88.17 um (9356 um2). The bias cell, the gm pair, the quad,
the IF load, the termination, the coupling capacitors, the tank resistor and
capacitor and the inductor are not drawn. They are simulated as schematics
with estimated wire loads, so the macro as a whole has no layout to place.

The core holds 450 fingers in 11 rows, each row in its own guard ring. From
the top, the rows hold the injectors with their diode, the main pair with its
diode, the followers, the follower sinks with their diode and the even-order
pair with its diode, and then one row for each of the six devices of the
cascode and its bias. The devices of a row are mirrored about its centre, so
that each has its centroid there (common centroid). Fingers pair up around a
diffusion of their own net, two devices that share that net alternate finger
by finger within the pairs (ABBA), and a dummy sits at each end of the row.
The ports are labelled on met3.

In run B the core has no DRC violation and its LVS matches (20 devices and 17
ports). Antenna rules were not run, and density rules are not run on this
cell. Magic's extraction is capacitance only (567.3 fF of wiring), and
``scripts/merge_fingers.py`` merges its parallel fingers into 32 instances,
which is the netlist that every mixer row simulates. The core's own gain from
the main pair gates to the follower outputs at 2.45 GHz is 1.35 dB at ss_hot,
4.25 dB at tt and up to 5.69 dB at ff_cold, against the project's limit of 1
dB.

.. figure:: prestage_core_layout.png

   Layout of the pre-stage core, drawn by ``make layout-png`` from
   ``build/gds/prestage_core.gds`` on efa269a.
