prestage core alone, differential gain from the main pair gates to the follower outputs at 2.45 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/prestage_core.spice
.include cells/tank_inductor.spice

.param vdd=1.8

vdd vdd 0 {vdd}
xdut vdd 0 gmp gmn gep gen x gip gin drp drn folp foln nmain neven nfol pinj prestage_core

* bias lines, sourced and sunk as the bias cell does
inmain vdd nmain 400u
ineven vdd neven 50u
infol vdd nfol 50u
ipinj pinj 0 125u

* rf drive, 50 ohm each side
vrfp srfp 0 dc 0 ac 0.5
vrfn srfn 0 dc 0 ac 0.5 180
rrfp srfp rfp 50
rrfn srfn rfn 50

* the pre-stage network around its core, as in cells/prestage.spice without the wire loads
xrtp rfp 0 sky130_fd_pr__res_generic_po w=4 l=4
xrtn rfn 0 sky130_fd_pr__res_generic_po w=4 l=4
xcmp rfp gmp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcmn rfn gmn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrmp nmain gmp 0 sky130_fd_pr__res_high_po w=1.41 l=12
xrmn nmain gmn 0 sky130_fd_pr__res_high_po w=1.41 l=12
xcep rfp gep sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcen rfn gen sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrep neven gep 0 sky130_fd_pr__res_high_po w=1.41 l=12
xren neven gen 0 sky130_fd_pr__res_high_po w=1.41 l=12
xrap vdd drp 0 sky130_fd_pr__res_high_po w=5.73 l=3.5
xran vdd drn 0 sky130_fd_pr__res_high_po w=5.73 l=3.5
xld vdd x 0 tank_inductor l=3.1n q=10
xrd vdd x 0 sky130_fd_pr__res_high_po w=5.73 l=40
xcd vdd x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcxp x gip sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcxn x gin sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrip pinj gip 0 sky130_fd_pr__res_high_po w=1.41 l=12
xrin pinj gin 0 sky130_fd_pr__res_high_po w=1.41 l=12
xccp folp outp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccn foln outn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* gm pair gates, 82 fF beside their 6 kohm bias resistors at 2.45 GHz and tt
xrbp outp 0 0 sky130_fd_pr__res_high_po w=1.41 l=25
xrbn outn 0 0 sky130_fd_pr__res_high_po w=1.41 l=25
cgp outp 0 82f
cgn outn 0 82f

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let gain_db = db((v(folp) - v(foln)) / (v(gmp) - v(gmn)))
echo "gain_db = $&gain_db"
.endc

.end
