.subckt if_load VDD VSS IFP IFN PBLEED

* load resistors
xrlp VDD IFP VSS sky130_fd_pr__res_high_po w=2.85 l=3.9 $ 630 ohm, the sources carry most of the dc
xrln VDD IFN VSS sky130_fd_pr__res_high_po w=2.85 l=3.9 $ 630 ohm, the sources carry most of the dc

* if current sources
* each carries about half of its side's current, so the quad takes the whole pair current while
* the drop on RL stays near 0.45 V at every corner
xsp IFP PBLEED VDD VDD sky130_fd_pr__pfet_01v8 w=288 l=0.25 nf=36 ad=41.76 as=44.08 pd=298.4 ps=315 $ 36 units, 0.77 mA at tt
xsn IFN PBLEED VDD VDD sky130_fd_pr__pfet_01v8 w=288 l=0.25 nf=36 ad=41.76 as=44.08 pd=298.4 ps=315 $ 36 units, 0.77 mA at tt

* if capacitors, bottom plates on VDD
xcp IFP VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF for the common-mode lo products
xcn IFN VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF for the common-mode lo products
xcd IFP IFN sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF differential, keeps 140 MHz at the high rc corner

.ends if_load
