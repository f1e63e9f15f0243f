v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
T {B8} -75 -85 0 0 0.12 0.12 {}
L 4 -100 -60 -80 -60 {}
T {B7} -75 -65 0 0 0.12 0.12 {}
L 4 -100 -40 -80 -40 {}
T {B6} -75 -45 0 0 0.12 0.12 {}
L 4 -100 -20 -80 -20 {}
T {B5} -75 -25 0 0 0.12 0.12 {}
L 4 -100 0 -80 0 {}
T {B4} -75 -5 0 0 0.12 0.12 {}
L 4 -100 20 -80 20 {}
T {B3} -75 15 0 0 0.12 0.12 {}
L 4 -100 40 -80 40 {}
T {B2} -75 35 0 0 0.12 0.12 {}
L 4 -100 60 -80 60 {}
T {B1} -75 55 0 0 0.12 0.12 {}
L 4 -100 80 -80 80 {}
T {B0} -75 75 0 0 0.12 0.12 {}
L 4 80 -80 100 -80 {}
T {TOP} 75 -85 0 1 0.12 0.12 {}
L 4 80 -60 100 -60 {}
T {LSB} 75 -65 0 1 0.12 0.12 {}
L 4 0 -120 0 -100 {}
T {VREF} 5 -98 0 0 0.12 0.12 {}
L 4 0 100 0 120 {}
T {VSS} 5 86 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=TOP dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=LSB dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=B8 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=B7 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=B6 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B5 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=B4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=B3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=B2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=B1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=B0 dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VREF dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
