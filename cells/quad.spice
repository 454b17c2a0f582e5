.subckt quad VSS LOP LON INP INN IFP IFN LOBIAS

* lo coupling and gate bias
xcp gate_p LOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against 0.07 pF of gates, 0.3 V flat top at the gate
xcn gate_n LON sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against 0.07 pF of gates, 0.3 V flat top at the gate
xrp LOBIAS gate_p VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, under 4 ns at the high corner
xrn LOBIAS gate_n VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, under 4 ns at the high corner

* quad, sources on the inner diffusions to keep the rf nodes light
xm1 IFP gate_p INP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32 $ vdsat near 0.14 V at 1.4 mA
xm2 IFN gate_n INP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32 $ vdsat near 0.14 V at 1.4 mA
xm3 IFN gate_p INN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32 $ vdsat near 0.14 V at 1.4 mA
xm4 IFP gate_n INN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32 $ vdsat near 0.14 V at 1.4 mA

.ends quad
