mobkern wake-up from EN with the LO running, and enabled power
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

* EN rises at 20 ns with a 1 ns edge, LINEN high, each through 1 kohm
ven sen 0 pwl(0 0 20n 0 21n {vdd})
vlinen slinen 0 {vdd}
ren sen en 1k
rlinen slinen linen 1k

cifp ifp 0 250f
cifn ifn 0 250f

.save v(ifp) v(ifn) v(vdd) i(vdd)
.save @m.xdut.xbias.xmain_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xfollower_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xtail_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xgate_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xeven_p.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xinjector_n.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xbleeder_n.msky130_fd_pr__nfet_01v8[id]
* the pre-stage core is drawn, so its stages are read from outside it
.save v(xdut.xpre.drp) v(xdut.xpre.folp) v(xdut.gp) i(l.xdut.xpre.xld.lind)
.save @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xload.xsp.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 5p 1.2u 0 5p

meas tran idd_on avg i(vdd) from=1.1u to=1.2u
meas tran supply avg v(vdd) from=1.1u to=1.2u
let power_mw = -idd_on*supply*1e3
print power_mw

let i_main_line = @m.xdut.xbias.xmain_p.msky130_fd_pr__pfet_01v8[id]
let i_follower_line = @m.xdut.xbias.xfollower_p.msky130_fd_pr__pfet_01v8[id]
let i_tail_line = @m.xdut.xbias.xtail_p.msky130_fd_pr__pfet_01v8[id]
let i_gate_line = @m.xdut.xbias.xgate_p.msky130_fd_pr__pfet_01v8[id]
let i_even_line = @m.xdut.xbias.xeven_p.msky130_fd_pr__pfet_01v8[id]
let i_injector_line = @m.xdut.xbias.xinjector_n.msky130_fd_pr__nfet_01v8[id]
let i_bleeder_line = @m.xdut.xbias.xbleeder_n.msky130_fd_pr__nfet_01v8[id]

* main pair less injector, from the drop on RA; the 2% band is relative, so RA's corner drops out
let i_main_less_injector = (v(vdd) - v(xdut.xpre.drp))/265
* even-order pair, through the tank inductor
let i_even_pair = i(l.xdut.xpre.xld.lind)
* follower, through the voltage across Cc. Its recharge current is that voltage's
* excess over the 6 kohm gate bias resistor, so 10 mV is 1.7 uA, under the 2% (8 uA) of the follower
let v_follower_cc = v(xdut.xpre.folp) - v(xdut.gp)

let i_tail = @m.xdut.xgm.xmt.msky130_fd_pr__nfet_01v8[id]
let i_source = @m.xdut.xload.xsp.msky130_fd_pr__pfet_01v8[id]
let v_if_common = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt i_main_line i_follower_line i_tail_line i_gate_line i_even_line i_injector_line i_bleeder_line i_main_less_injector i_even_pair v_follower_cc i_tail i_source v_if_common
.endc

.end
