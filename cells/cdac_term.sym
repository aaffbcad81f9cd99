v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 77.5 -42.5 82.5 -37.5 {name=bottom dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vin dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vg dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {bottom} 75 -45 0 1 0.15 0.15 {}
T {vin} -75 -45 0 0 0.15 0.15 {}
T {vg} -75 -25 0 0 0.15 0.15 {}
T {en} -75 -5 0 0 0.15 0.15 {}
T {vss} -75 35 0 0 0.15 0.15 {}
T {@symname} -40 10 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
