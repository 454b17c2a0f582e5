.subckt prestage_core VDD VSS GMP GMN GEP GEN X GIP GIN DRP DRN FOLP FOLN NMAIN NEVEN NFOL PINJ

* main pair, 1.88 mA a side at gm/ID 6.4 (tt); strong inversion keeps its own
* square-law common-mode output far below the auxiliary term. Wider pairs raise A1
* but lower C/I as 1/A1^2, which the extracted drain loading cannot spare.
xm3a DRP GMP VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xm4a DRN GMN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* main bias diode, 400 uA; DIBL at l=0.15 lifts the ratio of 4 to 4.7
xm3b NMAIN NMAIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* even-order pair, drains tied under the cascode, 1.06 mA a device at gm/ID 15.2 (tt)
xm1a even_drain GEP VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=0.15 nf=84 ad=24.36 as=24.94 pd=192.4 ps=196.9
xm2a even_drain GEN VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=0.15 nf=84 ad=24.36 as=24.94 pd=192.4 ps=196.9
* even-order bias diode, 50 uA, ratio 21; its replica cascode holds it within
* 25 mV of the pair's VDS, so DIBL no longer follows the supply
xm1b even_replica NEVEN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm9b NEVEN CASCODE even_replica VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cascode at X, at the density of its replica
xm9a X CASCODE even_drain VSS sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=42 ad=12.18 as=12.76 pd=96.18 ps=100.8
* cascode gate, a diode on 10 uA mirrored from the injector line
xm9c CASCODE CASCODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5c CASCODE PINJ VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
* power-down pulls PINJ to VDD and NMAIN to VSS, so this switch then ties the cascode
* line to VSS. In operation PINJ sits near NMAIN and it leaks under 1 nA.
xm9e CASCODE PINJ NMAIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode gate held at ac ground, 0.5 pF of gate
xm9d VSS CASCODE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* injectors from VDD into the main pair drains, 0.65 mA (tt), wide enough for 0.1 V
* over VDSAT at ss_hot
xm5a DRP GIP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=48 ad=13.92 as=14.5 pd=109.9 ps=114.5
xm6a DRN GIN VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=48 ad=13.92 as=14.5 pd=109.9 ps=114.5
* injector bias diode, 125 uA
xm5b PINJ PINJ VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* source followers, 0.38 mA at gm/ID 11.7 (tt)
xm7a VDD DRP FOLP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xm8a VDD DRN FOLN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* follower sinks, ratio 8 from the 50 uA diode
xm7b FOLP NFOL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xm8b FOLN NFOL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xm7c NFOL NFOL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends prestage_core
