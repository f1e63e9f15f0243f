v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
L 4 -100 0 -80 0 {}
T {D} -75 -5 0 0 0.12 0.12 {}
L 4 80 0 100 0 {}
T {OUT} 75 -5 0 1 0.12 0.12 {}
L 4 0 -40 0 -20 {}
T {VREF} 5 -18 0 0 0.12 0.12 {}
L 4 0 20 0 40 {}
T {VSS} 5 6 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VREF dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
