v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=pd dir=inout}
B 5 157.5 -62.5 162.5 -57.5 {name=outp dir=out}
B 5 157.5 -22.5 162.5 -17.5 {name=outn dir=out}
B 5 157.5 17.5 162.5 22.5 {name=imon dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=ibias dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=pdn dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=lowgain dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 -160 -60 -100 -60 {}
T {pd} -95 -67 0 0 0.2 0.2 {}
L 4 100 -60 160 -60 {}
T {outp} 95 -67 0 1 0.2 0.2 {}
L 4 100 -20 160 -20 {}
T {outn} 95 -27 0 1 0.2 0.2 {}
L 4 100 20 160 20 {}
T {imon} 95 13 0 1 0.2 0.2 {}
L 4 -160 -20 -100 -20 {}
T {ibias} -95 -27 0 0 0.2 0.2 {}
L 4 -160 20 -100 20 {}
T {pdn} -95 13 0 0 0.2 0.2 {}
L 4 -160 60 -100 60 {}
T {lowgain} -95 53 0 0 0.2 0.2 {}
L 4 0 -120 0 -90 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
L 4 0 90 0 120 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} -30 0 0 0 0.2 0.2 {}
