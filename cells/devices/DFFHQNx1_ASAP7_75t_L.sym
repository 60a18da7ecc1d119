v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFHQNx1_ASAP7_75t_L"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 60 0 50 {}
T {VSS} 4 44 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CLK dir=in}
L 4 -60 -20 -40 -20 {}
T {CLK} -56 -32 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
L 4 -60 0 -40 0 {}
T {D} -56 -12 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=QN dir=out}
L 4 40 -20 60 -20 {}
T {QN} 30 -32 0 0 0.15 0.15 {}
T {@name} -35 -35 0 0 0.2 0.2 {}
T {DFFHQNx1} -35 52 0 0 0.15 0.15 {}
