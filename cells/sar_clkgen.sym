v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 7 -120 -60 -100 -60 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 20 -100 20 {}
L 7 -120 60 -100 60 {}
L 7 100 -20 120 -20 {}
L 7 100 20 120 20 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=GO dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=LONG dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=OUTP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=OUTN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=CLKC dir=out}
B 5 117.5 17.5 122.5 22.5 {name=RDY dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {GO} -95 -66 0 0 0.2 0.2 {}
T {LONG} -95 -26 0 0 0.2 0.2 {}
T {OUTP} -95 14 0 0 0.2 0.2 {}
T {OUTN} -95 54 0 0 0.2 0.2 {}
T {CLKC} 95 -26 0 1 0.2 0.2 {}
T {RDY} 95 14 0 1 0.2 0.2 {}
T {VDDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {@symname} -45 -130 0 0 0.25 0.25 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
