v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=0.3u wn=0.15u"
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
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDDP dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {IN} -55 -8 0 0 0.15 0.15 {}
T {OUT} 25 -8 0 0 0.15 0.15 {}
T {@name} 5 -48 0 0 0.15 0.15 {}
T {@wp @wn} -55 32 0 0 0.15 0.15 {}
