.include prestage_core.spice
.include tank_inductor.spice

.subckt prestage VDD VSS RFP RFN OUTP OUTN NMAIN NEVEN NFOL PINJ

xcore VDD VSS GMP GMN GEP GEN X GIP GIN DRP DRN FOLP FOLN NMAIN NEVEN NFOL PINJ prestage_core

* 100 ohm differential termination, pins held at 0 V
xrtp RFP VSS sky130_fd_pr__res_generic_po w=4 l=4
xrtn RFN VSS sky130_fd_pr__res_generic_po w=4 l=4

* main pair coupling and gate bias, 1 pF with 3 kohm gives 3 ns
xcmp RFP GMP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcmn RFN GMN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrmp NMAIN GMP VSS sky130_fd_pr__res_high_po w=1.41 l=12
xrmn NMAIN GMN VSS sky130_fd_pr__res_high_po w=1.41 l=12

* even-order pair coupling and gate bias
xcep RFP GEP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcen RFN GEN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrep NEVEN GEP VSS sky130_fd_pr__res_high_po w=1.41 l=12
xren NEVEN GEN VSS sky130_fd_pr__res_high_po w=1.41 l=12

* load resistors RA, 265 ohm
xrap VDD DRP VSS sky130_fd_pr__res_high_po w=5.73 l=3.5
xran VDD DRN VSS sky130_fd_pr__res_high_po w=5.73 l=3.5

* rlc network from X to VDD, resonant at 5.35 GHz with a loaded Q of 3.5
* the tank sits above 4.9 GHz so that its lead there (+29 degrees, 300 ohm)
* offsets the lag of the injector and follower poles. The MOS capacitance of
* node X makes up nearly all of the tank capacitance, so Cd is a small trim.
xld VDD X VSS tank_inductor l=3.1n q=10
xrd VDD X VSS sky130_fd_pr__res_high_po w=5.73 l=40
xcd VDD X sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* injector gates, ac-coupled to X
xcxp X GIP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcxn X GIN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrip PINJ GIP VSS sky130_fd_pr__res_high_po w=1.41 l=12
xrin PINJ GIN VSS sky130_fd_pr__res_high_po w=1.41 l=12

* follower outputs to the gm pair gates
xccp FOLP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccn FOLN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* estimated wire loads of the core nets
cwgmp GMP VSS 5f
cwgmn GMN VSS 5f
cwgep GEP VSS 8f
cwgen GEN VSS 8f
cwx X VSS 20f
cwgip GIP VSS 5f
cwgin GIN VSS 5f
cwdrp DRP VSS 10f
cwdrn DRN VSS 10f
cwfolp FOLP VSS 8f
cwfoln FOLN VSS 8f

.ends prestage
