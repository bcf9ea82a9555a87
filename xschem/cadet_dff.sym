v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn ws=@ws"
template="name=x1 wp=0.3u wn=0.15u ws=0.15u"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -28 -50 -20 {}
L 4 -50 -20 -60 -12 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CKB dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDP dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -55 -48 0 0 0.15 0.15 {}
T {CK} -45 -28 0 0 0.15 0.15 {}
T {CKB} -55 -8 0 0 0.15 0.15 {}
T {Q} 40 -28 0 0 0.15 0.15 {}
T {QB} 30 12 0 0 0.15 0.15 {}
T {@name} 5 -78 0 0 0.15 0.15 {}
T {@symname} -35 62 0 0 0.15 0.15 {}
T {@wp @wn @ws} 5 62 0 0 0.15 0.15 {}
