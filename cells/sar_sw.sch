v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A is the array side and sits on the shared centre drain of both
two-finger devices, which halves the junction area on the top plate.} -220 -250 0 0 0.3 0.3 {}
T {8u/2 fingers: with the 9u PMOS, 8.9 kOhm worst near 0.57 V
at ss_cold for 10 fF off-state load on A; narrower pairs miss
10 kOhm in the mid-range where both devices are weak.
Off leakage grows with this width: 3.3 nA at ff_hot with
the plate at 62.5 mV, so it is kept no wider than needed.} -220 80 0 0 0.2 0.2 {}
T {9u/2 fingers: carries the upper half of the
range where the NMOS loses overdrive; PMOS
width costs no leakage at low plate levels} 560 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -150 0 1 {name=p1 lab=A}
C {iopin.sym} -300 -120 0 1 {name=p2 lab=B}
C {ipin.sym} -300 -90 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -30 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
