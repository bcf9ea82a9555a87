v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RWL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=READ dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=READ_END dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {RWL} -55 -28 0 0 0.15 0.15 {}
T {READ} -55 -8 0 0 0.15 0.15 {}
T {READ_END} -5 -8 0 0 0.15 0.15 {}
T {@name} 5 -58 0 0 0.15 0.15 {}
T {@symname} -55 42 0 0 0.15 0.15 {}
