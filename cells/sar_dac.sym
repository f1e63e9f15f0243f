v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -210 80 -210 {}
L 4 80 -210 80 210 {}
L 4 80 210 -80 210 {}
L 4 -80 210 -80 -210 {}
L 4 -100 -190 -80 -190 {}
T {DP8} -75 -195 0 0 0.12 0.12 {}
L 4 -100 -170 -80 -170 {}
T {DP7} -75 -175 0 0 0.12 0.12 {}
L 4 -100 -150 -80 -150 {}
T {DP6} -75 -155 0 0 0.12 0.12 {}
L 4 -100 -130 -80 -130 {}
T {DP5} -75 -135 0 0 0.12 0.12 {}
L 4 -100 -110 -80 -110 {}
T {DP4} -75 -115 0 0 0.12 0.12 {}
L 4 -100 -90 -80 -90 {}
T {DP3} -75 -95 0 0 0.12 0.12 {}
L 4 -100 -70 -80 -70 {}
T {DP2} -75 -75 0 0 0.12 0.12 {}
L 4 -100 -50 -80 -50 {}
T {DP1} -75 -55 0 0 0.12 0.12 {}
L 4 -100 -30 -80 -30 {}
T {DP0} -75 -35 0 0 0.12 0.12 {}
L 4 -100 -10 -80 -10 {}
T {DN8} -75 -15 0 0 0.12 0.12 {}
L 4 -100 10 -80 10 {}
T {DN7} -75 5 0 0 0.12 0.12 {}
L 4 -100 30 -80 30 {}
T {DN6} -75 25 0 0 0.12 0.12 {}
L 4 -100 50 -80 50 {}
T {DN5} -75 45 0 0 0.12 0.12 {}
L 4 -100 70 -80 70 {}
T {DN4} -75 65 0 0 0.12 0.12 {}
L 4 -100 90 -80 90 {}
T {DN3} -75 85 0 0 0.12 0.12 {}
L 4 -100 110 -80 110 {}
T {DN2} -75 105 0 0 0.12 0.12 {}
L 4 -100 130 -80 130 {}
T {DN1} -75 125 0 0 0.12 0.12 {}
L 4 -100 150 -80 150 {}
T {DN0} -75 145 0 0 0.12 0.12 {}
L 4 -100 170 -80 170 {}
T {ENS} -75 165 0 0 0.12 0.12 {}
L 4 -100 190 -80 190 {}
T {ENSB} -75 185 0 0 0.12 0.12 {}
L 4 80 -190 100 -190 {}
T {TOPP} 75 -195 0 1 0.12 0.12 {}
L 4 80 -170 100 -170 {}
T {TOPN} 75 -175 0 1 0.12 0.12 {}
L 4 80 -150 100 -150 {}
T {LSBP} 75 -155 0 1 0.12 0.12 {}
L 4 80 -130 100 -130 {}
T {LSBN} 75 -135 0 1 0.12 0.12 {}
L 4 80 -110 100 -110 {}
T {BOTSP} 75 -115 0 1 0.12 0.12 {}
L 4 80 -90 100 -90 {}
T {BOTSN} 75 -95 0 1 0.12 0.12 {}
L 4 0 -230 0 -210 {}
T {VREF} 5 -208 0 0 0.12 0.12 {}
L 4 0 210 0 230 {}
T {VSS} 5 196 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -225 0 0 0.2 0.2 {}
B 5 97.5 -192.5 102.5 -187.5 {name=TOPP dir=inout}
B 5 97.5 -172.5 102.5 -167.5 {name=TOPN dir=inout}
B 5 97.5 -152.5 102.5 -147.5 {name=LSBP dir=inout}
B 5 97.5 -132.5 102.5 -127.5 {name=LSBN dir=inout}
B 5 -102.5 -192.5 -97.5 -187.5 {name=DP8 dir=in}
B 5 -102.5 -172.5 -97.5 -167.5 {name=DP7 dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=DP6 dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=DP5 dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=DP4 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=DP3 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=DP2 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=DP1 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DP0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=DN8 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=DN7 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=DN6 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=DN5 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=DN4 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=DN3 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=DN2 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=DN1 dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=DN0 dir=in}
B 5 -102.5 167.5 -97.5 172.5 {name=ENS dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=ENSB dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=BOTSP dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=BOTSN dir=inout}
B 5 -2.5 -232.5 2.5 -227.5 {name=VREF dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=VSS dir=inout}
