.subckt if_load VDD VSS IFP IFN

* load resistors
xrlp VDD IFP VSS sky130_fd_pr__res_high_po w=2.85 l=3 $ 485 ohm, sized for the drop at ss_hot
xrln VDD IFN VSS sky130_fd_pr__res_high_po w=2.85 l=3 $ 485 ohm, sized for the drop at ss_hot

* if capacitors, bottom plates on VDD
xcp IFP VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF for the common-mode lo products
xcn IFN VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF for the common-mode lo products
xcd IFP IFN sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF differential, keeps 130 MHz at the high rc corner

.ends if_load
