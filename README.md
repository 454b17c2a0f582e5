# Mobkern

Mobkern is a 2.4 GHz double-balanced downconversion mixer macro on SKY130
(sky130A) whose IIP3 is raised by second-order kernel interaction. A
pre-stage amplifies the RF input and, through a source-coupled even-order
pair, puts a common-mode second-order current into an RLC network near
4.9 GHz. That voltage is added as a common-mode signal at the gates of the
Gilbert transconductance pair. Through the pair's tail node its product with
the differential signal is a third-order term that opposes the cascade's own
(Asghari and Yavari, "Using interaction between two nonlinear systems to
improve IIP3 in active mixers", Electronics Letters 50(2), equation 3).

```
            +------------------------------ prestage -----------------------------+
 RFP,RFN -->| term |Cin| main pair M3a/M4a --+--> DR --> followers --|Cc|--+       |
            |      |   |                    ^ injectors M5a/M6a          |       |
            |      |Cin| even-order pair M1a/M2a -cascode-> X --|Cx|----+       |
            |      |   |                RLC: Rd, Ld, Cd from X to VDD             |
            +------------------------------------------------------+-------------+
                                                                   v
                gm_pair (tail capacitor Ct, tail mirror) --> quad --> if_load (RL, IF current sources) --> IFP,IFN
                                                                        ^ LOP,LON
 EN, LINEN --> bias: beta multiplier, gated start-up, power-down switches, line currents to every stage
```

The circuit is hand-written SPICE under `cells/`, one block a file. The leaf
cells are `prestage_core`, `gm_pair`, `quad`, `if_load` and `bias`; `prestage`
and `mobkern` are the levels above them. The tank inductor is a lumped model
with Q = 10 at 4.9 GHz (`cells/tank_inductor.spice`), because the PDK has none.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | RF from a 100 ohm differential source, terminated and AC-coupled on chip, pins at 0 V |
| LOP, LON | input | LO at 2.400 GHz from 50 ohm on each side, AC-coupled on chip |
| IFP, IFN | output | IF, differential, for a next stage of 250 fF on each pin |
| EN | input | enable, CMOS level, active high |
| LINEN | input | linearizer enable, active high; low unbiases the even-order pair |

## Results

Figures from `.ci/run` on a clean clone of commit b3096d4 (`make test`, every
configuration), which took 1265 s on 8 cores and ended SIGNOFF OPEN for
`signoff/mobkern.toml` and SIGNOFF PASS for the other two configurations.
The model rows compare the Verilog-A model, fitted at each corner by the
model bench, with the same transistors. The mixer rows simulate the
drawn pre-stage core's extraction with the other blocks as schematics
(signoff labels every transistor row "schematic", but prestage_core is its
extraction). The headroom rows run on the schematic.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_tt | at least 10 dB | 10.26 dB | tt | met |
| function | at least 10 dB | 5.30 dB | ss_hot | missed (up to 11.88 dB elsewhere), three attempts recorded |
| conversion_gain | at least 10 dB | 5.30 dB | ss_hot | missed, three attempts recorded |
| iip3 | at least -3 dBm | +2.53 dBm | ss_cold | met (up to +10.03 dBm) |
| im3_slope | 2.5 to 3.5 | 3.07 | ff_cold | met |
| iip3_mismatch, 8 samples | at least -3 dBm | +6.44 dBm | tt | met |
| linearizer_gain | at least 6 dB | 6.04 dB | tt | met |
| wakeup | at most 1 us | 0.227 us | ss_cold | met |
| powerdown_current | at most 5 uA | 0.32 uA | ff_hot | met |
| enabled_power | at most 20 mW | 19.05 mW | tt | met |
| bias_startup | 0.98 to 1.02 | 1.000 | every corner | met |
| if_bandwidth | at least 100 MHz | 147 MHz | ss_cold | met |
| replica_loop_q (project row) | at most 1.1 | 0.450 | ss_cold | met |
| headroom (project row, schematic, quad and IF sources included) | at least 0.1 V | 0.109 V | ff_hot | met |
| quad_current, quad_clipping (project rows, schematic) | at least 0.2 | 0.228, 0.776 | ss_cold | met |
| core_gain (project row, core alone) and the core's DRC and LVS | at least 1 dB | | every corner | met |
| model_cg (model) | at most 1 dB | 0.047 dB | ss_cold | met |
| model_iip3 (model) | at most 2 dB | 0.26 dB | tt | met |
| model_notch (model) | at least 10 dB | no notch (0 dB) | tt | missed, the cancellation undershoots; attempts in `doc/attempts/model_notch.rst` |
| iip3_model_stretch (stretch, model) | at least +5 dBm | +7.37 dBm | tt | met |
| nf_dsb_estimate (stretch), an estimate | at most 15 dB | 28.7 dB | tt | missed |
| iip3_spread (stretch), sigma of 8 samples | | 0.48 dB | tt | measured |

Runs outside CI (linearizer at every corner, 30 mismatch samples, crossings,
kernels on the extraction) are tabulated in `doc/design_notes.rst`.

## Use

```
make sim          # the twotone bench at tt, with its figures
make layout       # build/gds/prestage_core.gds, drawn from cells/prestage_core.spice
make layout-png   # doc/prestage_core_layout.png from that GDS
make model        # build/model/mobkern.osdi, the Verilog-A model compiled by OpenVAF
make test         # the layout, the model, pytest, the open items, then signoff run on every configuration
```

Runs outside CI, whose results are recorded in the design notes:

```
make linearizer-corners   # the linearizer bench at the five corners (about 8 minutes)
make mismatch             # twotone over 30 mismatch samples at seed 7, and the even-order pair alone
make crossings            # each block's short benches at the crossings of scripts/crossings/corners.toml
make gmid                 # the gm/ID tables in doc/gmid
make wakeup-characterisation   # wake-up from EN at the five corners, and doc/plots/wakeup.png
make datasheet-plots      # doc/plots/ from the values and model sweep of a finished make signoff
```

The decks under `benches/` are plain ngspice decks. signoff replaces their
models and cells and sets the corner's temperature and supply. A deck also
runs by hand at tt, 1.8 V and 27 C on the schematic, as `ngspice -b
benches/function.sp` from the project's root with `PDK_ROOT` set and a
`.spiceinit` in that folder that holds the lines
`set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue` and
`set num_threads=1`. Without hsa behaviour ngspice reads the kit's
multi-finger devices differently, and they carry about 47% more current.

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), together with ngspice 45, OpenVAF and the sky130A PDK under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the list in `signoff/pending`.
CI runs `.ci/run`, which installs numpy, pytest and matplotlib and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the SPICE subcircuits |
| `model/` | the Verilog-A model of the macro and its subcircuit |
| `benches/` | ngspice testbenches and their post-processing scripts |
| `measure/` | spectrum, intercept, settling and impedance measurements used by the benches, and the model fit |
| `scripts/` | gm/ID sweeps (`gmid.py`), the kernel run (`kernels.py`), the core's layout (`prestage_core_layout.py`) and its picture (`layout_png.py`), the datasheet plots and the wake-up characterisation |
| `doc/` | datasheet and its plots, design review, design notes, gm/ID tables, recorded attempts |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests of the measurement code, test cases and planted faults |
