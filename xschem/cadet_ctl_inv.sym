v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=0.3u wn=0.15u"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 -40 0 -20 0 {}
L 4 25 0 40 0 {}
L 4 0 -30 0 -11 {}
L 4 0 11 0 30 {}
A 4 20 0 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDDP dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
T {@name} 5 -34 0 0 0.15 0.15 {}
T {@wp @wn} 5 18 0 0 0.15 0.15 {}
