v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -100 -60 100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -15 0 0 0.3 0.3 {}
T {@name} 105 -75 0 0 0.2 0.2 {}
T {INP} -95 -47 0 0 0.2 0.2 {}
T {INN} -95 -7 0 0 0.2 0.2 {}
T {CLK} -95 33 0 0 0.2 0.2 {}
T {OUTP} 95 -27 0 1 0.2 0.2 {}
T {OUTN} 95 13 0 1 0.2 0.2 {}
T {VDDA} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
