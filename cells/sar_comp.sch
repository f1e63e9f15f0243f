v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK BUFFERS ON VDDA} -760 -400 0 0 0.35 0.35 {}
T {FIRST STAGE} -320 -580 0 0 0.35 0.35 {}
T {LATCH} 500 -580 0 0 0.35 0.35 {}
T {OUTPUT INVERTERS} 1400 -580 0 0 0.35 0.35 {}
T {WIRE LOADS} -760 320 0 0 0.35 0.35 {}
C {ipin.sym} -1100 -460 0 0 {name=p1 lab=INP}
C {ipin.sym} -1100 -420 0 0 {name=p2 lab=INN}
C {ipin.sym} -1100 -380 0 0 {name=p3 lab=CLK}
C {opin.sym} -1120 -320 0 0 {name=p4 lab=OUTP}
C {opin.sym} -1120 -280 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -1120 -220 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -1120 -180 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -700 -300 0 0 {name=MCKP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -300 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -680 -330 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -680 -270 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -680 -300 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {2u: fast CLKB rise ends the strobe
and empties INTP, INTN} -800 -255 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -700 -140 0 0 {name=MCKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -140 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -680 -170 0 1 {name=l6 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -680 -110 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1u: CLKB fall starts integration;
CLK pin load about 5 fF with MCKP1} -800 -95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -700 80 0 0 {name=MCKP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 80 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -680 50 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -680 110 0 1 {name=l11 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -680 80 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {1u: releases the latch precharge one
gate delay after integration starts} -800 125 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -700 240 0 0 {name=MCKN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 240 0 0 {name=l13 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -680 210 0 1 {name=l14 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -680 270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1u: restores the precharge early in reset} -800 285 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -250 -460 0 0 {name=MTAIL1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -270 -460 0 0 {name=l17 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -230 -490 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -230 -430 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -230 -460 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {1u/0.3u: 77 uA at 0 V common mode (tt). The length
caps the ff_hot current and so the noise bandwidth;
the width keeps the drop small at 0.5 V common mode} -350 -415 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -400 -280 0 0 {name=MINP l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -280 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} -380 -310 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -380 -250 0 1 {name=l23 sig_type=std_logic lab=INTP}
C {lab_pin.sym} -380 -280 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {4u/0.26u: the width keeps noise margin at ff_hot
(3u gave 0.56 mV rms). At 0.13u the 2 nm length spread
moved the offset with common mode; 0.26u halves it for
1 fF more per input in reset (4.9 fF).
Bulk on VDDA lifts TAIL at 0 V common mode, so the
pair stays saturated while INTP rises} -520 -235 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 -280 0 0 {name=MINN l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -280 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} -80 -310 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -80 -250 0 1 {name=l27 sig_type=std_logic lab=INTN}
C {lab_pin.sym} -80 -280 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {same as MINP} -180 -235 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MRSTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=l29 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -380 -130 0 1 {name=l30 sig_type=std_logic lab=INTP}
C {lab_pin.sym} -380 -70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {0.5u: empties 25 fF well within the reset} -480 -55 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MRSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l33 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -80 -130 0 1 {name=l34 sig_type=std_logic lab=INTN}
C {lab_pin.sym} -80 -70 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {same as MRSTP} -180 -55 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -400 120 0 0 {name=CINTP model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 90 0 0 {name=l37 sig_type=std_logic lab=INTP}
C {lab_pin.sym} -400 150 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {3.5u x 3.5u (19 fF): integration capacitance;
sets the first-stage noise against the ss_cold delay} -480 165 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -100 120 0 0 {name=CINTN model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 90 0 0 {name=l39 sig_type=std_logic lab=INTN}
C {lab_pin.sym} -100 150 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {same as CINTP} -60 125 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 -460 0 0 {name=MPREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -460 0 0 {name=l41 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 270 -490 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 270 -430 0 1 {name=l43 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 270 -460 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {0.5u: precharges LATP in reset} 170 -415 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 550 -460 0 0 {name=MLPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -460 0 0 {name=l45 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 570 -490 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 570 -430 0 1 {name=l47 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 570 -460 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {0.5u: holds the high side; small load on LATP, LATN} 470 -415 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 850 -460 0 0 {name=MLPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 -460 0 0 {name=l49 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 870 -490 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 870 -430 0 1 {name=l51 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 870 -460 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {same as MLPP} 770 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -460 0 0 {name=MPREN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 -460 0 0 {name=l53 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 1170 -490 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1170 -430 0 1 {name=l55 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 1170 -460 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {same as MPREP} 1070 -415 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 550 -240 0 0 {name=MLNP l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -240 0 0 {name=l57 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 570 -270 0 1 {name=l58 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 570 -210 0 1 {name=l59 sig_type=std_logic lab=XP}
C {lab_pin.sym} 570 -240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {2u/0.26u: sets the regeneration speed. The area holds
its share of the offset change near 0.16 mV (1 sigma)} 470 -195 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 850 -240 0 0 {name=MLNN l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -240 0 0 {name=l61 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 870 -270 0 1 {name=l62 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 870 -210 0 1 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 870 -240 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {same as MLNP} 770 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 550 -40 0 0 {name=MLIP l=0.4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -40 0 0 {name=l65 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 570 -70 0 1 {name=l66 sig_type=std_logic lab=XP}
C {lab_pin.sym} 570 -10 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 -40 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {6u/0.4u: conducts from about one threshold on INTN, so
the latch fires before the input pair leaves saturation.
Its threshold spread reaches the input through a gain that
rises with common mode, so at 2u/0.13u it moved the offset
over 0 to 0.55 V. 2.4 um2 holds that near 0.35 mV (1 sigma)} 470 5 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 850 -40 0 0 {name=MLIN l=0.4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -40 0 0 {name=l69 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 870 -70 0 1 {name=l70 sig_type=std_logic lab=XN}
C {lab_pin.sym} 870 -10 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -40 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same as MLIP} 770 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -460 0 0 {name=MOPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 -460 0 0 {name=l73 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 1470 -490 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1470 -430 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1470 -460 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {1u: drives sg13g2_buf_1, one NOR2 input
of the ready detect and 2 fF of wire} 1370 -415 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -240 0 0 {name=MOPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 -240 0 0 {name=l77 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 1470 -270 0 1 {name=l78 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1470 -210 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -240 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {0.5u: only the reset edge, no hurry} 1370 -195 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -460 0 0 {name=MONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 -460 0 0 {name=l81 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 1770 -490 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1770 -430 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1770 -460 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {same as MOPP} 1670 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -240 0 0 {name=MONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 -240 0 0 {name=l85 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 1770 -270 0 1 {name=l86 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1770 -210 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 -240 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same as MOPN} 1670 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -700 400 0 0 {name=CPINP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -700 370 0 0 {name=l89 sig_type=std_logic lab=INP}
C {lab_pin.sym} -700 430 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -550 400 0 0 {name=CPINN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -550 370 0 0 {name=l91 sig_type=std_logic lab=INN}
C {lab_pin.sym} -550 430 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=CPTAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l93 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -400 430 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -250 400 0 0 {name=CPINTP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -250 370 0 0 {name=l95 sig_type=std_logic lab=INTP}
C {lab_pin.sym} -250 430 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=CPINTN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l97 sig_type=std_logic lab=INTN}
C {lab_pin.sym} -100 430 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 50 400 0 0 {name=CPLATP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 50 370 0 0 {name=l99 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 50 430 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CPLATN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l101 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 200 430 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 400 0 0 {name=CPXP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 350 370 0 0 {name=l103 sig_type=std_logic lab=XP}
C {lab_pin.sym} 350 430 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=CPXN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l105 sig_type=std_logic lab=XN}
C {lab_pin.sym} 500 430 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 650 400 0 0 {name=CPOUTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 650 370 0 0 {name=l107 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 650 430 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CPOUTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l109 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 430 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 950 400 0 0 {name=CPCLKB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 950 370 0 0 {name=l111 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 950 430 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=CPCLKI model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l113 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 1100 430 0 0 {name=l114 sig_type=std_logic lab=VSS}
