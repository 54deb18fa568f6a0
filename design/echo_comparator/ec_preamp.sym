v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 10 -80 10 {}
L 4 -100 60 -80 60 {}
L 4 -100 90 -80 90 {}
L 4 80 -100 100 -100 {}
L 4 80 -70 100 -70 {}
L 4 80 -20 100 -20 {}
L 4 80 10 100 10 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=az dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=vbp dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=gp dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=gn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.25 0.25 {hcenter=true}
T {vdd} -75 -106 0 0 0.15 0.15 {}
T {vss} -75 -76 0 0 0.15 0.15 {}
T {inp} -75 -26 0 0 0.15 0.15 {}
T {inn} -75 4 0 0 0.15 0.15 {}
T {az} -75 54 0 0 0.15 0.15 {}
T {vbp} -75 84 0 0 0.15 0.15 {}
T {gp} 75 -106 0 1 0.15 0.15 {}
T {gn} 75 -76 0 1 0.15 0.15 {}
T {outp} 75 -26 0 1 0.15 0.15 {}
T {outn} 75 4 0 1 0.15 0.15 {}
