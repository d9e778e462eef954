v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbn dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbpc dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=s1 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=s2 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=s3 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=s4 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=s5 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=s6 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=sdet dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} 60 -125 0 1 0.2 0.2 {}
T {clk} -55 -67 0 0 0.2 0.2 {}
T {vbn} -55 -47 0 0 0.2 0.2 {}
T {vbp} -55 -27 0 0 0.2 0.2 {}
T {vbpc} -55 -7 0 0 0.2 0.2 {}
T {s1} 55 -67 0 1 0.2 0.2 {}
T {s2} 55 -47 0 1 0.2 0.2 {}
T {s3} 55 -27 0 1 0.2 0.2 {}
T {s4} 55 -7 0 1 0.2 0.2 {}
T {s5} 55 13 0 1 0.2 0.2 {}
T {s6} 55 33 0 1 0.2 0.2 {}
T {sdet} 55 53 0 1 0.2 0.2 {}
T {vdd} 7 -75 1 0 0.2 0.2 {}
T {vss} -7 75 3 0 0.2 0.2 {}
