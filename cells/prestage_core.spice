.subckt prestage_core VDD VSS GMP GMN GEP GEN X GIP GIN DRP DRN FOLP FOLN NMAIN NEVEN NFOL PINJ

* main pair, 1.95 mA a side at gm/ID 6.4 (tt); strong inversion keeps its own
* square-law common-mode output far below the auxiliary term
xm3a DRP GMP VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xm4a DRN GMN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* main bias diode, 400 uA; DIBL at l=0.15 lifts the ratio of 4 to 4.9
xm3b NMAIN NMAIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* even-order pair, drains tied at X, 0.71 mA a device at gm/ID 14.7 (tt), where
* the second-order transconductance per unit drain capacitance peaks
xm1a X GEP VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=42 ad=12.18 as=12.76 pd=96.18 ps=100.8
xm2a X GEN VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=42 ad=12.18 as=12.76 pd=96.18 ps=100.8
* even-order bias diode, 50 uA, ratio 7 (14 with DIBL)
xm1b NEVEN NEVEN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* injectors from VDD into the main pair drains, 0.60 mA at gm/ID 7.7 (tt)
xm5a DRP GIP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xm6a DRN GIN VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
* injector bias diode, 125 uA
xm5b PINJ PINJ VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* source followers, 0.39 mA at gm/ID 11.3 (tt)
xm7a VDD DRP FOLP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xm8a VDD DRN FOLN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* follower sinks, ratio 8 from the 50 uA diode
xm7b FOLP NFOL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xm8b FOLN NFOL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xm7c NFOL NFOL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends prestage_core
