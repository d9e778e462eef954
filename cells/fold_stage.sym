v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 60 0 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=fref dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=v1 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=v2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=c dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbnc dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbpc dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -80 -125 0 0 0.25 0.25 {}
T {@name} 80 -125 0 1 0.2 0.2 {}
T {inp} -75 -67 0 0 0.2 0.2 {}
T {inn} -75 -47 0 0 0.2 0.2 {}
T {vbn} -75 -27 0 0 0.2 0.2 {}
T {vbnc} -75 -7 0 0 0.2 0.2 {}
T {vbp} -75 13 0 0 0.2 0.2 {}
T {vbpc} -75 33 0 0 0.2 0.2 {}
T {out} 75 -67 0 1 0.2 0.2 {}
T {fref} 75 -47 0 1 0.2 0.2 {}
T {v1} 75 -27 0 1 0.2 0.2 {}
T {v2} 75 -7 0 1 0.2 0.2 {}
T {c} 75 13 0 1 0.2 0.2 {}
T {vdd} 7 -75 1 0 0.2 0.2 {}
T {vss} -7 55 3 0 0.2 0.2 {}
