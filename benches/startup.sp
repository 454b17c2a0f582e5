bias start-up after fast and slow supply ramps
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/bias.spice

.subckt bias_loaded VDD
ren VDD en 1k
rlinen VDD linen 1k
xbias VDD 0 en linen main_out even follower tail gate injector bleeder lobias bias
vmain main_out main 0
xmain main main 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeven even even 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower follower follower 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate gate gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinjector injector injector VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleeder bleeder bleeder VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias_loaded

* supply ramps
vfast vdd_fast 0 pwl(0 0 10n {vdd})
vslow vdd_slow 0 pwl(0 0 10u {vdd})
xfast vdd_fast bias_loaded
xslow vdd_slow bias_loaded

* known-good start
* the loop is forced near its operating point at t = 0, so this copy never depends on the start-up branch
vgood vdd_good 0 {vdd}
xgood vdd_good bias_loaded
.ic v(xgood.xbias.nbias)=0.75

.control
set num_threads=1
tran 10n 15u
meas tran main_fast avg i(v.xfast.vmain) from=14u to=15u
meas tran main_slow avg i(v.xslow.vmain) from=14u to=15u
meas tran main_good avg i(v.xgood.vmain) from=14u to=15u
let current_ratio = main_fast / main_good
print current_ratio
let current_ratio = main_slow / main_good
print current_ratio
.endc

.end
