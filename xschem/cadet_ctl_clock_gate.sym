v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wg=@wg wpb=@wpb wnb=@wnb"
template="name=x1 wg=1u wpb=1.6u wnb=1u"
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
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OFF0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=OFF1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=OFF2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLKN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=GCLK dir=out}
B 5 77.5 17.5 82.5 22.5 {name=GCLK_N dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDP dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {OFF0} -55 -48 0 0 0.15 0.15 {}
T {OFF1} -55 -28 0 0 0.15 0.15 {}
T {OFF2} -55 -8 0 0 0.15 0.15 {}
T {CLK} -55 12 0 0 0.15 0.15 {}
T {CLKN} -55 32 0 0 0.15 0.15 {}
T {GCLK} 15 -28 0 0 0.15 0.15 {}
T {GCLK_N} 5 12 0 0 0.15 0.15 {}
T {@name} 5 -78 0 0 0.15 0.15 {}
T {@wg @wpb @wnb} 5 62 0 0 0.15 0.15 {}
T {@symname} -55 62 0 0 0.15 0.15 {}
