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
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 40 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=enb dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -60 -105 0 0 0.25 0.25 {}
T {@name} 60 -105 0 1 0.2 0.2 {}
T {a} -55 -47 0 0 0.2 0.2 {}
T {b} -55 -27 0 0 0.2 0.2 {}
T {en} -55 -7 0 0 0.2 0.2 {}
T {enb} -55 13 0 0 0.2 0.2 {}
T {outp} 55 -47 0 1 0.2 0.2 {}
T {outn} 55 -27 0 1 0.2 0.2 {}
T {vdd} 7 -55 1 0 0.2 0.2 {}
T {vss} -7 35 3 0 0.2 0.2 {}
