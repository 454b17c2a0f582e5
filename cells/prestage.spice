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

* load resistors RA, 400 ohm, and 1.3 kohm across the drains, so that the
* common-mode load is 1.6 times the differential one (250 ohm)
xrap VDD DRP VSS sky130_fd_pr__res_high_po w=5.73 l=5.28
xran VDD DRN VSS sky130_fd_pr__res_high_po w=5.73 l=5.28
xrdiff DRP DRN VSS sky130_fd_pr__res_high_po w=5.73 l=22

* rlc network from X to VDD, tuned on the extraction to lead by about +54 degrees
* at 4.9 GHz, which offsets the lag of the cascode node, the drains' common mode
* and the followers. The MOS capacitance of node X makes up nearly all of the tank
* capacitance, so Cd is a small trim. Rd is narrow, because a wide body adds
* enough substrate capacitance to pull the resonance down by 10%.
xld VDD X VSS tank_inductor l=2.9n q=10
xrd VDD X VSS sky130_fd_pr__res_high_po w=0.69 l=24
xcd VDD X sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* injector gates, ac-coupled to X, 0.4 pF with 9 kohm gives 3.6 ns
xcxp X GIP sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcxn X GIN sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrip PINJ GIP VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrin PINJ GIN VSS sky130_fd_pr__res_high_po w=1.41 l=36

* follower outputs to the gm pair gates
xccp FOLP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccn FOLN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends prestage
