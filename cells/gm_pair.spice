.subckt gm_pair VDD VSS INP INN OUTP OUTN NTAIL NGATE PBLEED

* differential pair
xm1 OUTP INP tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1.5 mA at 0.25 V overdrive, l=0.25 keeps gm near 10 mS
xm2 OUTN INN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1.5 mA at 0.25 V overdrive, l=0.25 keeps gm near 10 mS

* gate bias from the replica
xrbp NGATE INP VSS sky130_fd_pr__res_high_po w=1.41 l=25 $ 6 kohm, with Cc under 10 ns at the high corner
xrbn NGATE INN VSS sky130_fd_pr__res_high_po w=1.41 l=25 $ 6 kohm, with Cc under 10 ns at the high corner

* tail capacitor
* nothing else may connect to the tail node, because its admittance at 4.9 GHz sets the
* cancelling cross term and the benches probe it as tail
xct tail VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, over three times 2gm/w at 4.9 GHz at every corner

* tail mirror
xmt tail NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=792 l=0.5 nf=66 ad=114.8 as=118.3 pd=811.1 ps=835.7 $ 66 diode units, 3.0 mA at tt with vdsat near 0.12 V
xmd NTAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one unit, 50 uA

* replica stack for the gate bias
* the replica tail runs in triode and the resistor adds 50 uA x 3.3 kohm, which holds the main
* tail near vdsat + 0.1 V. The line current times a poly resistance tracks vdsat over the corners.
xmrp NGATE NGATE shift VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.25 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pair density at 50 uA, so its vgs matches the pair
xrsh shift replica_tail VSS sky130_fd_pr__res_high_po w=0.69 l=6 $ 3.3 kohm level shift
xmrt replica_tail NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ two diode units, triode at 50 uA

* bleeders
xmpd PBLEED PBLEED VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 50 uA, vsg under 1.25 V at ss_cold
xmbp OUTP PBLEED VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ three units, 0.15 mA, the most that the quad clipping margin allows at ss_cold
xmbn OUTN PBLEED VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ three units, 0.15 mA, the most that the quad clipping margin allows at ss_cold

.ends gm_pair
