v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname units=@units wire=@wire"
template="name=x1 units=1 wire=0"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 77.5 -92.5 82.5 -87.5 {name=bottom dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vin dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vg dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vref dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=dp dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=enx_b dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=vdd dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
T {bottom} 75 -95 0 1 0.15 0.15 {}
T {vin} -75 -95 0 0 0.15 0.15 {}
T {vg} -75 -75 0 0 0.15 0.15 {}
T {vref} -75 -55 0 0 0.15 0.15 {}
T {dp} -75 -15 0 0 0.15 0.15 {}
T {en} -75 5 0 0 0.15 0.15 {}
T {enx_b} -75 25 0 0 0.15 0.15 {}
T {vdd} -75 65 0 0 0.15 0.15 {}
T {vss} -75 85 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {units=@units} -40 -5 0 0 0.2 0.2 {}
T {wire=@wire} -40 20 0 0 0.2 0.2 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
