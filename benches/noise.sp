mobkern DSB noise figure estimate from .noise with the quad held in each state
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/mobkern.spice

.param vdd=1.8 state=1 swing=0.4 probe=0

vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern

* differential source of 100 ohm, the noise reference
vrf srfp srfn dc 0 ac {1-probe}
rrfp srfp rfp 50
rrfn srfn rfn 50

* lo ports idle through 50 ohm; the quad gates are held at the LO peaks
rlop lop 0 50
rlon lon 0 50
vholdp xdut.xquad.gate_p 0 {0.995*vdd + state*swing}
vholdn xdut.xquad.gate_n 0 {0.995*vdd - state*swing}

ven sen 0 {vdd}
vlinen slinen 0 {vdd}
ren sen en 1k
rlinen slinen linen 1k

* current probe of the IF node impedance, off during .noise
iprobe ifn ifp dc 0 ac {probe}

cifp ifp 0 250f
cifn ifn 0 250f

.control
set num_threads=1
* the row is judged at tt, so the source noise is taken at 27 C
let source_noise = 4*1.380649e-23*300.15*100

* rf path in each held state, referred to the source
noise v(ifp, ifn) vrf lin 1 2.45g 2.45g
let value = inoise_spectrum^2/source_noise
set f_rf_a = "$&value"
let value = onoise_spectrum/inoise_spectrum
set gain_a = "$&value"
alterparam state = -1
reset
noise v(ifp, ifn) vrf lin 1 2.45g 2.45g
let value = inoise_spectrum^2/source_noise
set f_rf_b = "$&value"
let value = onoise_spectrum/inoise_spectrum
set gain_b = "$&value"

* if part: output noise at 50 MHz in each held state
alterparam state = 1
reset
noise v(ifp, ifn) vrf lin 1 50meg 50meg
let value = onoise_spectrum^2
set if_a = "$&value"
alterparam state = -1
reset
noise v(ifp, ifn) vrf lin 1 50meg 50meg
let value = onoise_spectrum^2
set if_b = "$&value"

* if node impedance at 50 MHz over that at 2.45 GHz, which scales the held
* gain at 2.45 GHz to the conversion gain at 50 MHz
alterparam state = 1
alterparam probe = 1
reset
ac lin 1 50meg 50meg
let value = mag(v(ifp) - v(ifn))
set z_if = "$&value"
ac lin 1 2.45g 2.45g
let value = mag(v(ifp) - v(ifn))
set z_rf = "$&value"

* white rf-path noise folds in from every lo harmonic (pi^2/8 for a square
* wave), and each sideband converts with 2/pi of the held gain
let f_rf = ($f_rf_a + $f_rf_b)/2
let gain_dsb = 2*(2/pi)^2*($gain_a^2 + $gain_b^2)/2*($z_if/$z_rf)^2
let f_if = ($if_a + $if_b)/2/(gain_dsb*source_noise)
let nf_rf_held_db = 10*log10(f_rf)
let nf_dsb_db = 10*log10(f_rf*pi^2/8 + f_if)
print nf_rf_held_db
print nf_dsb_db
.endc

.end
