v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 0 -60 0 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=EN dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=ENB dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=REF dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {A} -55 -5 0 0 0.15 0.15 {}
T {B} 45 -5 0 0 0.15 0.15 {}
T {EN} -30 -35 0 0 0.15 0.15 {}
T {ENB} 10 -35 0 0 0.15 0.15 {}
T {REF} -8 -25 0 0 0.12 0.12 {}
T {VDD} -30 25 0 0 0.15 0.15 {}
T {VSS} 10 25 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 65 -30 0 0 0.2 0.2 {}
