v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 40 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vbn dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vbnc dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vbp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbpc dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -60 -105 0 0 0.25 0.25 {}
T {@name} 60 -105 0 1 0.2 0.2 {}
T {iref} -55 -47 0 0 0.2 0.2 {}
T {vbn} 55 -47 0 1 0.2 0.2 {}
T {vbnc} 55 -27 0 1 0.2 0.2 {}
T {vbp} 55 -7 0 1 0.2 0.2 {}
T {vbpc} 55 13 0 1 0.2 0.2 {}
T {vdd} 7 -55 1 0 0.2 0.2 {}
T {vss} -7 35 3 0 0.2 0.2 {}
