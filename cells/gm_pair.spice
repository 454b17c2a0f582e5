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
xmt tail NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=1584 l=0.5 nf=132 ad=229.7 as=233.2 pd=1622 ps=1647 $ 132 units against two in the diode, 3.0 mA at tt with vdsat near 0.1 V
xmd NTAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ two units, 50 uA

* replica stack for the gate bias
* the replica tail runs in triode and the resistor adds 50 uA x 3.4 kohm, which holds the main
* tail near vdsat + 0.12 V. The line current times a poly resistance tracks vdsat over the corners.
xmrp NGATE NGATE shift VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.25 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pair density at 50 uA, so its vgs matches the pair
xrsh shift replica_tail VSS sky130_fd_pr__res_high_po w=0.69 l=6.2 $ 3.4 kohm level shift
xmrt replica_tail NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ twice the diode, triode at 50 uA

* diode of the if current sources in if_load
* no bleeder sits at the quad sources, because the quad must carry the whole pair current
* through the commutation dip at each lo crossing
xmpd PBLEED PBLEED VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units, 50 uA

.ends gm_pair
