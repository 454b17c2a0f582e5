mobkern single-tone conversion, 2.45 GHz at -30 dBm to 50 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/mobkern.spice

.param vdd=1.8 pin=-30
.param side={0.5*sqrt(0.8*pwr(10, pin/10))}
.param period={1/2.4g} edge=40p

vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern

* rf tone, 50 ohm each side, 0 V common mode
vrfp srfp 0 sin(0 {side} 2.45g)
vrfn srfn 0 sin(0 {-side} 2.45g)
rrfp srfp rfp 50
rrfn srfn rfn 50

* lo, 0.8 V peak to peak each side
vlop slop 0 pulse(-0.4 0.4 0 {edge} {edge} {period/2-edge} {period})
vlon slon 0 pulse(0.4 -0.4 0 {edge} {edge} {period/2-edge} {period})
rlop slop lop 50
rlon slon lon 50

* enables through 1 kohm
ven sen 0 {vdd}
vlinen slinen 0 {vdd}
ren sen en 1k
rlinen slinen linen 1k

* next stage
cifp ifp 0 250f
cifn ifn 0 250f

.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
set num_threads=1
tran 1p 130n 0 2p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata function.txt vif vrf
.endc

.end
