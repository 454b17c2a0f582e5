mobkern linearizer gain, two-tone intercepts with LINEN high and then low
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/mobkern.spice

.param vdd=1.8 pin=-33 linen_level=1
.param side={0.5*sqrt(0.8*pwr(10, pin/10))}
.param period={1/2.4g} edge=40p

vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern

* two tones of equal available power, 50 ohm each side
vrfp1 srfp1 0 sin(0 {side} 2.45g)
vrfp2 srfp srfp1 sin(0 {side} 2.46g)
vrfn1 srfn1 0 sin(0 {-side} 2.45g)
vrfn2 srfn srfn1 sin(0 {-side} 2.46g)
rrfp srfp rfp 50
rrfn srfn rfn 50

* lo, 0.8 V peak to peak each side
vlop slop 0 pulse(-0.4 0.4 0 {edge} {edge} {period/2-edge} {period})
vlon slon 0 pulse(0.4 -0.4 0 {edge} {edge} {period/2-edge} {period})
rlop slop lop 50
rlon slon lon 50

* enables through 1 kohm
ven sen 0 {vdd}
vlinen slinen 0 {vdd*linen_level}
ren sen en 1k
rlinen slinen linen 1k

* next stage
cifp ifp 0 250f
cifn ifn 0 250f

.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam linen_level = 1
set index = 0
foreach level -36 -33 -30
  alterparam pin = $level
  reset
  tran 2p 320n 0 2p
  let vif = v(ifp) - v(ifn)
  let vrf = v(rfp) - v(rfn)
  wrdata high{$index}.txt vif vrf
  destroy all
  let next = $index + 1
  set index = "$&next"
end

alterparam linen_level = 0
set index = 0
foreach level -33 -30 -27
  alterparam pin = $level
  reset
  tran 2p 320n 0 2p
  let vif = v(ifp) - v(ifn)
  let vrf = v(rfp) - v(rfn)
  wrdata low{$index}.txt vif vrf
  destroy all
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
