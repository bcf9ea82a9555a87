v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=0.3u wn=0.3u"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -35 -28 0 0 0.15 0.15 {}
T {B} -35 12 0 0 0.15 0.15 {}
T {>=1} -15 -8 0 0 0.2 0.2 {}
T {@name} 5 -58 0 0 0.15 0.15 {}
T {@wp @wn} -35 42 0 0 0.15 0.15 {}
