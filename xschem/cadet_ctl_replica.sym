v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=WLEN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=RWL dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDDP dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {WLEN} -55 -8 0 0 0.15 0.15 {}
T {RWL} 25 -8 0 0 0.15 0.15 {}
T {@name} 5 -48 0 0 0.15 0.15 {}
T {@symname} -55 32 0 0 0.15 0.15 {}
