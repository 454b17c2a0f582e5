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
            |      |Cin| even-order pair M1a/M2a --> X --|Cx|------------+       |
            |      |   |                RLC: Rd, Ld, Cd from X to VDD             |
            +------------------------------------------------------+-------------+
                                                                   v
                gm_pair (tail capacitor Ct, tail mirror, bleeders) --> quad --> if_load --> IFP,IFN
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

Every figure below comes from `signoff run signoff/mobkern.toml` on the
schematic netlists (no block is drawn yet), with the whole mixer as
transistors. The worst value is over the corners of the row. Rows that are
not met stand in `signoff/pending` with their figures.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_tt, single-tone conversion gain | at least 10 dB | 12.20 dB | tt | met |
| function, single-tone conversion gain | at least 10 dB | 6.33 dB | ss_hot | missed (13.4 to 13.9 dB elsewhere) |
| conversion_gain, two-tone | at least 10 dB | 6.16 dB | ss_hot | missed |
| iip3 | at least -3 dBm | -1.81 dBm | ff_hot | met (+1.89 dBm at tt) |
| im3_slope, step farthest from 3 | 2.5 to 3.5 | 3.37 | ss_cold | met |
| iip3_mismatch, 8 samples | at least -3 dBm | +1.58 dBm | tt | met |
| linearizer_gain | at least 6 dB | 1.57 dB | tt | missed |
| wakeup | at most 1 us | 0.160 us | ss_cold | met |
| powerdown_current | at most 5 uA | 0.26 uA | ff_hot | met |
| enabled_power | at most 20 mW | 17.9 mW | tt | met |
| bias_startup | 0.98 to 1.02 | 1.000 | every corner | met |
| if_bandwidth | at least 100 MHz | 161 MHz | ff_hot | met |
| headroom (project row) | at least 0.1 V | -0.055 V | ss_hot | missed |
| quad_current (project row) | at least 0.2 | 0.015 | ss_cold | missed |
| model_cg, model_iip3, model_notch | | | | not built yet |
| nf_dsb_estimate (stretch), an estimate from .noise | at most 15 dB | 26.9 dB | tt | missed |
| iip3_spread (stretch), sigma of 8 samples | | 0.34 dB | tt | measured |

One two-tone level (240 ns at a 1 ps step) takes 81 s of one core at tt. The
whole of `.ci/run` on a clean clone took 13 min 57 s on 8 cores (81
core-minutes), of which the spec check took 816 s and the pytest suite 15 s.

## Use

```
make sim          # the twotone bench at tt, with its figures
make layout       # build/gds/prestage_core.gds, drawn from cells/prestage_core.spice
make layout-png   # doc/prestage_core_layout.png from that GDS
make test         # the layout, pytest, the open items, then signoff run on every configuration
```

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), together with ngspice 45 and the sky130A PDK under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the list in `signoff/pending`.
CI runs `.ci/run`, which installs numpy and pytest and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the SPICE subcircuits |
| `benches/` | ngspice testbenches and their post-processing scripts |
| `measure/` | spectrum, intercept and settling measurements used by the benches |
| `scripts/` | gm/ID sweeps (`gmid.py`), the kernel run (`kernels.py`), the core's layout (`prestage_core_layout.py`) and its picture (`layout_png.py`) |
| `doc/` | design review, design notes, gm/ID tables, recorded attempts |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests of the measurement code, test cases and planted faults |
