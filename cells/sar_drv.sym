v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ENB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VREF dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {D} -55 -25 0 0 0.15 0.15 {}
T {EN} -55 -5 0 0 0.15 0.15 {}
T {ENB} -55 15 0 0 0.15 0.15 {}
T {OUT} 30 -5 0 0 0.15 0.15 {}
T {VREF} -12 -45 0 0 0.15 0.15 {}
T {VSS} -10 35 0 0 0.15 0.15 {}
T {@symname} -25 -35 0 0 0.2 0.2 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
