mobkern if bandwidth, quad held in one switching state
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice
.include cells/gm_pair.spice
.include cells/quad.spice
.include cells/if_load.spice

.param vdd=1.8 hold=0.22

vdd vdd 0 {vdd}
xbias vdd 0 en linen nmain neven nfol ntail ngate pinj pbleed lobias bias
xgm vdd 0 gp gn qp qn ntail ngate pbleed gm_pair
xquad 0 lop lon qp qn ifp ifn lobias quad
xload vdd 0 ifp ifn pbleed if_load

* enables through 1 kohm
ven sen 0 {vdd}
vlinen slinen 0 {vdd}
ren sen en 1k
rlinen slinen linen 1k

* pre-stage lines, which this bench leaves unused
rnmain nmain 0 1meg
rneven neven 0 1meg
rnfol nfol 0 1meg
rpinj pinj vdd 1meg

* lo pins idle on their 50 ohm sources
vlop slop 0 0
vlon slon 0 0
rlop slop lop 50
rlon slon lon 50

* quad held with xm1 and xm3 on
* the lo coupling capacitors block any dc level at LOP and LON, so the hold is applied to the
* quad gates themselves, at the flat top of the lo swing around LOBIAS, through 50 ohm
bon hold_on 0 v=v(lobias)+hold
boff hold_off 0 v=v(lobias)-hold
rhold_on hold_on xquad.gate_p 50
rhold_off hold_off xquad.gate_n 50

* rf drive, 100 ohm follower through 1 pF each side
vrfp srfp 0 dc 0 ac 0.5
vrfn srfn 0 dc 0 ac 0.5 180
rrfp srfp fp 100
rrfn srfn fn 100
xccp fp gp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccn fn gn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* estimated wire loads and the next stage
cwqp qp 0 10f
cwqn qn 0 10f
cwifp ifp 0 20f
cwifn ifn 0 20f
cifp ifp 0 250f
cifn ifn 0 250f

.control
set num_threads=1
ac dec 100 1meg 10g

* the input coupling rolls the gates off below 30 MHz, so the response is taken from the gates
let response = db(v(ifp) - v(ifn)) - db(v(gp) - v(gn))
let limit = response[0] - 3
meas ac bw_hz when response=$&limit fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
.endc

.end
