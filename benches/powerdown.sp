mobkern power-down supply current with the LO running
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/mobkern.spice

.param vdd=1.8
.param period={1/2.4g} edge=40p

vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern

* rf source idle, 50 ohm each side
rrfp rfp 0 50
rrfn rfn 0 50

* lo, 0.8 V peak to peak each side
vlop slop 0 pulse(-0.4 0.4 0 {edge} {edge} {period/2-edge} {period})
vlon slon 0 pulse(0.4 -0.4 0 {edge} {edge} {period/2-edge} {period})
rlop slop lop 50
rlon slon lon 50

* EN low, LINEN high, through 1 kohm
ven sen 0 0
vlinen slinen 0 {vdd}
ren sen en 1k
rlinen slinen linen 1k

cifp ifp 0 250f
cifn ifn 0 250f

.save v(ifp) v(ifn) v(xdut.xquad.gate_p) v(xdut.xquad.gate_n) i(vdd)

.control
set num_threads=1
tran 1p 60n 0 5p
meas tran idd_avg avg i(vdd) from=20n to=60n
let idd_ua = -idd_avg*1e6
print idd_ua

* largest gate-to-drain voltage of the quad while asleep
let pp = v(xdut.xquad.gate_p) - v(ifp)
let pn = v(xdut.xquad.gate_p) - v(ifn)
let np = v(xdut.xquad.gate_n) - v(ifp)
let nn = v(xdut.xquad.gate_n) - v(ifn)
let upper_p = (pp + pn + abs(pp - pn))/2
let upper_n = (np + nn + abs(np - nn))/2
let upper = (upper_p + upper_n + abs(upper_p - upper_n))/2
let quad_gate_drain_v = vecmax(upper)
print quad_gate_drain_v
.endc

.end
