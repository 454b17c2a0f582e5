* the PDK has no inductor model, so the tank inductor is this lumped model with
* Q = 10 at 4.9 GHz, kept outside the drawn core; rs sets the Q and cp is the
* oxide capacitance of each end to substrate
.subckt tank_inductor A B VSS l=3n q=10 cp=15f
.param rs={2*3.14159265*4.9e9*l/q}
lind A mid {l}
rind mid B {rs}
cpa A VSS {cp}
cpb B VSS {cp}
.ends tank_inductor
