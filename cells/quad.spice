.subckt quad VSS LOP LON INP INN IFP IFN LOBIAS

* lo coupling and gate bias
xcp gate_p LOP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF, about 0.2 V at the gate, which shortens the source-node dip at each crossing
xcn gate_n LON sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF, about 0.2 V at the gate, which shortens the source-node dip at each crossing
xrp LOBIAS gate_p VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, under 4 ns at the high corner
xrn LOBIAS gate_n VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, under 4 ns at the high corner

* quad, sources on the inner diffusions to keep the rf nodes light
xm1 IFP gate_p INP VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32 $ low vgs lifts the source node at ss_hot and shortens the crossing dip
xm2 IFN gate_n INP VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32 $ low vgs lifts the source node at ss_hot and shortens the crossing dip
xm3 IFN gate_p INN VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32 $ low vgs lifts the source node at ss_hot and shortens the crossing dip
xm4 IFP gate_n INN VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32 $ low vgs lifts the source node at ss_hot and shortens the crossing dip

.ends quad
