v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
T {vdd} -75 -46 0 0 0.15 0.15 {}
T {vss} -75 -16 0 0 0.15 0.15 {}
T {ibias} -75 34 0 0 0.15 0.15 {}
T {vbp} 75 -46 0 1 0.15 0.15 {}
