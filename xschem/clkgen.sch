v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -250 0 0 {name=p6 lab=p1}
C {opin.sym} -400 -220 0 0 {name=p7 lab=p1b}
C {opin.sym} -400 -190 0 0 {name=p8 lab=p1d}
C {opin.sym} -400 -160 0 0 {name=p9 lab=p1db}
C {opin.sym} -400 -130 0 0 {name=p10 lab=p2}
C {opin.sym} -400 -100 0 0 {name=p11 lab=p2b}
C {opin.sym} -400 -70 0 0 {name=p12 lab=p2d}
C {opin.sym} -400 -40 0 0 {name=p13 lab=p2db}
C {opin.sym} -400 -10 0 0 {name=p14 lab=rsti}
C {opin.sym} -400 20 0 0 {name=p15 lab=rstib}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNclk l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPclk l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=clkb}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=avdd}
T {clock input} -20 45 0 0 0.2 0.2 {}
T {phase 1} -20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNa1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=n1b}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=n1m}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 260 0 0 {name=MNb1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 1 {name=l13 lab=n1m}
C {lab_pin.sym} 220 260 0 0 {name=l14 lab=fb2}
C {lab_pin.sym} 260 290 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 260 260 0 1 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 260 0 0 {name=MPa1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 460 260 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 500 290 0 1 {name=l19 lab=n1b}
C {lab_pin.sym} 500 260 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=MPb1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 700 260 0 0 {name=l22 lab=fb2}
C {lab_pin.sym} 740 290 0 1 {name=l23 lab=n1b}
C {lab_pin.sym} 740 260 0 1 {name=l24 lab=avdd}
T {enabled once the other side's ramp has run out} -20 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MNd1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l25 lab=p1}
C {lab_pin.sym} 940 260 0 0 {name=l26 lab=n1b}
C {lab_pin.sym} 980 290 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 980 260 0 1 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MPd1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=n1b}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=p1}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=avdd}
T {drives 0.6 pF} 940 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=MNe1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l33 lab=p1a}
C {lab_pin.sym} 1420 260 0 0 {name=l34 lab=n1b}
C {lab_pin.sym} 1460 290 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 1460 260 0 1 {name=l36 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MPe1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 1660 260 0 0 {name=l38 lab=n1b}
C {lab_pin.sym} 1700 290 0 1 {name=l39 lab=p1a}
C {lab_pin.sym} 1700 260 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MNf1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l41 lab=p1b}
C {lab_pin.sym} 1900 260 0 0 {name=l42 lab=p1a}
C {lab_pin.sym} 1940 290 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 1940 260 0 1 {name=l44 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 260 0 0 {name=MPf1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 230 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 2140 260 0 0 {name=l46 lab=p1a}
C {lab_pin.sym} 2180 290 0 1 {name=l47 lab=p1b}
C {lab_pin.sym} 2180 260 0 1 {name=l48 lab=avdd}
T {complement one small stage behind} 1420 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPr1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=n1b}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=lr1}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 520 0 0 {name=MNr1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 490 0 1 {name=l53 lab=lr1}
C {lab_pin.sym} 220 520 0 0 {name=l54 lab=n1b}
C {lab_pin.sym} 260 550 0 1 {name=l55 lab=ls1}
C {lab_pin.sym} 260 520 0 1 {name=l56 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 520 0 0 {name=MNs1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l57 lab=ls1}
C {lab_pin.sym} 460 520 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 500 550 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 500 520 0 1 {name=l60 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=Cl1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l61 lab=lr1}
C {lab_pin.sym} 720 550 0 0 {name=l62 lab=avss}
T {lead ramp, one n-unit of 5 uA into about 10 fF} -20 565 0 0 0.2 0.2 {}
T {p${side}d falls about 7 ns after p$side and rises with it} -20 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=MNy1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l63 lab=ly1}
C {lab_pin.sym} 940 520 0 0 {name=l64 lab=lr1}
C {lab_pin.sym} 980 550 0 1 {name=l65 lab=avss}
C {lab_pin.sym} 980 520 0 1 {name=l66 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=MPy1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l67 lab=avdd}
C {lab_pin.sym} 1180 520 0 0 {name=l68 lab=lr1}
C {lab_pin.sym} 1220 550 0 1 {name=l69 lab=ly1}
C {lab_pin.sym} 1220 520 0 1 {name=l70 lab=avdd}
T {long and narrow to limit crowbar current on the ramp} 940 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNg1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=p1d}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=ly1}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=avss}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 780 0 0 {name=MPg1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 750 0 1 {name=l75 lab=avdd}
C {lab_pin.sym} 220 780 0 0 {name=l76 lab=ly1}
C {lab_pin.sym} 260 810 0 1 {name=l77 lab=p1d}
C {lab_pin.sym} 260 780 0 1 {name=l78 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 780 0 0 {name=MNh1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l79 lab=p1da}
C {lab_pin.sym} 460 780 0 0 {name=l80 lab=ly1}
C {lab_pin.sym} 500 810 0 1 {name=l81 lab=avss}
C {lab_pin.sym} 500 780 0 1 {name=l82 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 780 0 0 {name=MPh1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l83 lab=avdd}
C {lab_pin.sym} 700 780 0 0 {name=l84 lab=ly1}
C {lab_pin.sym} 740 810 0 1 {name=l85 lab=p1da}
C {lab_pin.sym} 740 780 0 1 {name=l86 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=MNi1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l87 lab=p1db}
C {lab_pin.sym} 940 780 0 0 {name=l88 lab=p1da}
C {lab_pin.sym} 980 810 0 1 {name=l89 lab=avss}
C {lab_pin.sym} 980 780 0 1 {name=l90 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MPi1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 1180 780 0 0 {name=l92 lab=p1da}
C {lab_pin.sym} 1220 810 0 1 {name=l93 lab=p1db}
C {lab_pin.sym} 1220 780 0 1 {name=l94 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPq1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l95 lab=avdd}
C {lab_pin.sym} -20 1040 0 0 {name=l96 lab=p1db}
C {lab_pin.sym} 20 1070 0 1 {name=l97 lab=nr1}
C {lab_pin.sym} 20 1040 0 1 {name=l98 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1040 0 0 {name=MNq1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1010 0 1 {name=l99 lab=nr1}
C {lab_pin.sym} 220 1040 0 0 {name=l100 lab=p1db}
C {lab_pin.sym} 260 1070 0 1 {name=l101 lab=ns1}
C {lab_pin.sym} 260 1040 0 1 {name=l102 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1040 0 0 {name=MNt1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l103 lab=ns1}
C {lab_pin.sym} 460 1040 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 500 1070 0 1 {name=l105 lab=avss}
C {lab_pin.sym} 500 1040 0 1 {name=l106 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 720 1040 0 0 {name=Cn1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l107 lab=nr1}
C {lab_pin.sym} 720 1070 0 0 {name=l108 lab=avss}
T {non-overlap ramp, 5 uA into about 30 fF} -20 1085 0 0 0.2 0.2 {}
T {set by the bench reference, so about 15 ns at every corner} -20 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=MNu1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l109 lab=fb1}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=nr1}
C {lab_pin.sym} 980 1070 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 980 1040 0 1 {name=l112 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MPu1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=nr1}
C {lab_pin.sym} 1220 1070 0 1 {name=l115 lab=fb1}
C {lab_pin.sym} 1220 1040 0 1 {name=l116 lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cwp1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l117 lab=p1}
C {lab_pin.sym} 0 1330 0 0 {name=l118 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 240 1300 0 0 {name=Cwp1b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 240 1270 0 0 {name=l119 lab=p1b}
C {lab_pin.sym} 240 1330 0 0 {name=l120 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 480 1300 0 0 {name=Cwp1d model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l121 lab=p1d}
C {lab_pin.sym} 480 1330 0 0 {name=l122 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 720 1300 0 0 {name=Cwp1db model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l123 lab=p1db}
C {lab_pin.sym} 720 1330 0 0 {name=l124 lab=avss}
T {wiring of the phase lines} -20 1345 0 0 0.2 0.2 {}
T {phase 2} -20 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MNa2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l125 lab=n2b}
C {lab_pin.sym} -20 1560 0 0 {name=l126 lab=clkb}
C {lab_pin.sym} 20 1590 0 1 {name=l127 lab=n2m}
C {lab_pin.sym} 20 1560 0 1 {name=l128 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1560 0 0 {name=MNb2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1530 0 1 {name=l129 lab=n2m}
C {lab_pin.sym} 220 1560 0 0 {name=l130 lab=fb1}
C {lab_pin.sym} 260 1590 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 260 1560 0 1 {name=l132 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1560 0 0 {name=MPa2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1530 0 1 {name=l133 lab=avdd}
C {lab_pin.sym} 460 1560 0 0 {name=l134 lab=clkb}
C {lab_pin.sym} 500 1590 0 1 {name=l135 lab=n2b}
C {lab_pin.sym} 500 1560 0 1 {name=l136 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1560 0 0 {name=MPb2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l137 lab=avdd}
C {lab_pin.sym} 700 1560 0 0 {name=l138 lab=fb1}
C {lab_pin.sym} 740 1590 0 1 {name=l139 lab=n2b}
C {lab_pin.sym} 740 1560 0 1 {name=l140 lab=avdd}
T {enabled once the other side's ramp has run out} -20 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=MNd2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l141 lab=p2}
C {lab_pin.sym} 940 1560 0 0 {name=l142 lab=n2b}
C {lab_pin.sym} 980 1590 0 1 {name=l143 lab=avss}
C {lab_pin.sym} 980 1560 0 1 {name=l144 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MPd2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l145 lab=avdd}
C {lab_pin.sym} 1180 1560 0 0 {name=l146 lab=n2b}
C {lab_pin.sym} 1220 1590 0 1 {name=l147 lab=p2}
C {lab_pin.sym} 1220 1560 0 1 {name=l148 lab=avdd}
T {drives 0.6 pF} 940 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1560 0 0 {name=MNe2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l149 lab=p2a}
C {lab_pin.sym} 1420 1560 0 0 {name=l150 lab=n2b}
C {lab_pin.sym} 1460 1590 0 1 {name=l151 lab=avss}
C {lab_pin.sym} 1460 1560 0 1 {name=l152 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=MPe2 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l153 lab=avdd}
C {lab_pin.sym} 1660 1560 0 0 {name=l154 lab=n2b}
C {lab_pin.sym} 1700 1590 0 1 {name=l155 lab=p2a}
C {lab_pin.sym} 1700 1560 0 1 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1560 0 0 {name=MNf2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 1 {name=l157 lab=p2b}
C {lab_pin.sym} 1900 1560 0 0 {name=l158 lab=p2a}
C {lab_pin.sym} 1940 1590 0 1 {name=l159 lab=avss}
C {lab_pin.sym} 1940 1560 0 1 {name=l160 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1560 0 0 {name=MPf2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1530 0 1 {name=l161 lab=avdd}
C {lab_pin.sym} 2140 1560 0 0 {name=l162 lab=p2a}
C {lab_pin.sym} 2180 1590 0 1 {name=l163 lab=p2b}
C {lab_pin.sym} 2180 1560 0 1 {name=l164 lab=avdd}
T {complement one small stage behind} 1420 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MPr2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l165 lab=avdd}
C {lab_pin.sym} -20 1820 0 0 {name=l166 lab=n2b}
C {lab_pin.sym} 20 1850 0 1 {name=l167 lab=lr2}
C {lab_pin.sym} 20 1820 0 1 {name=l168 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1820 0 0 {name=MNr2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1790 0 1 {name=l169 lab=lr2}
C {lab_pin.sym} 220 1820 0 0 {name=l170 lab=n2b}
C {lab_pin.sym} 260 1850 0 1 {name=l171 lab=ls2}
C {lab_pin.sym} 260 1820 0 1 {name=l172 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1820 0 0 {name=MNs2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1790 0 1 {name=l173 lab=ls2}
C {lab_pin.sym} 460 1820 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 500 1850 0 1 {name=l175 lab=avss}
C {lab_pin.sym} 500 1820 0 1 {name=l176 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 720 1820 0 0 {name=Cl2 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l177 lab=lr2}
C {lab_pin.sym} 720 1850 0 0 {name=l178 lab=avss}
T {lead ramp, one n-unit of 5 uA into about 10 fF} -20 1865 0 0 0.2 0.2 {}
T {p${side}d falls about 7 ns after p$side and rises with it} -20 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1820 0 0 {name=MNy2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l179 lab=ly2}
C {lab_pin.sym} 940 1820 0 0 {name=l180 lab=lr2}
C {lab_pin.sym} 980 1850 0 1 {name=l181 lab=avss}
C {lab_pin.sym} 980 1820 0 1 {name=l182 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1820 0 0 {name=MPy2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l183 lab=avdd}
C {lab_pin.sym} 1180 1820 0 0 {name=l184 lab=lr2}
C {lab_pin.sym} 1220 1850 0 1 {name=l185 lab=ly2}
C {lab_pin.sym} 1220 1820 0 1 {name=l186 lab=avdd}
T {long and narrow to limit crowbar current on the ramp} 940 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MNg2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l187 lab=p2d}
C {lab_pin.sym} -20 2080 0 0 {name=l188 lab=ly2}
C {lab_pin.sym} 20 2110 0 1 {name=l189 lab=avss}
C {lab_pin.sym} 20 2080 0 1 {name=l190 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2080 0 0 {name=MPg2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2050 0 1 {name=l191 lab=avdd}
C {lab_pin.sym} 220 2080 0 0 {name=l192 lab=ly2}
C {lab_pin.sym} 260 2110 0 1 {name=l193 lab=p2d}
C {lab_pin.sym} 260 2080 0 1 {name=l194 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2080 0 0 {name=MNh2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2050 0 1 {name=l195 lab=p2da}
C {lab_pin.sym} 460 2080 0 0 {name=l196 lab=ly2}
C {lab_pin.sym} 500 2110 0 1 {name=l197 lab=avss}
C {lab_pin.sym} 500 2080 0 1 {name=l198 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2080 0 0 {name=MPh2 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l199 lab=avdd}
C {lab_pin.sym} 700 2080 0 0 {name=l200 lab=ly2}
C {lab_pin.sym} 740 2110 0 1 {name=l201 lab=p2da}
C {lab_pin.sym} 740 2080 0 1 {name=l202 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2080 0 0 {name=MNi2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 1 {name=l203 lab=p2db}
C {lab_pin.sym} 940 2080 0 0 {name=l204 lab=p2da}
C {lab_pin.sym} 980 2110 0 1 {name=l205 lab=avss}
C {lab_pin.sym} 980 2080 0 1 {name=l206 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2080 0 0 {name=MPi2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l207 lab=avdd}
C {lab_pin.sym} 1180 2080 0 0 {name=l208 lab=p2da}
C {lab_pin.sym} 1220 2110 0 1 {name=l209 lab=p2db}
C {lab_pin.sym} 1220 2080 0 1 {name=l210 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=MPq2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l211 lab=avdd}
C {lab_pin.sym} -20 2340 0 0 {name=l212 lab=p2db}
C {lab_pin.sym} 20 2370 0 1 {name=l213 lab=nr2}
C {lab_pin.sym} 20 2340 0 1 {name=l214 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2340 0 0 {name=MNq2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2310 0 1 {name=l215 lab=nr2}
C {lab_pin.sym} 220 2340 0 0 {name=l216 lab=p2db}
C {lab_pin.sym} 260 2370 0 1 {name=l217 lab=ns2}
C {lab_pin.sym} 260 2340 0 1 {name=l218 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2340 0 0 {name=MNt2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2310 0 1 {name=l219 lab=ns2}
C {lab_pin.sym} 460 2340 0 0 {name=l220 lab=vbn}
C {lab_pin.sym} 500 2370 0 1 {name=l221 lab=avss}
C {lab_pin.sym} 500 2340 0 1 {name=l222 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 720 2340 0 0 {name=Cn2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l223 lab=nr2}
C {lab_pin.sym} 720 2370 0 0 {name=l224 lab=avss}
T {non-overlap ramp, 5 uA into about 30 fF} -20 2385 0 0 0.2 0.2 {}
T {set by the bench reference, so about 15 ns at every corner} -20 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2340 0 0 {name=MNu2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 1 {name=l225 lab=fb2}
C {lab_pin.sym} 940 2340 0 0 {name=l226 lab=nr2}
C {lab_pin.sym} 980 2370 0 1 {name=l227 lab=avss}
C {lab_pin.sym} 980 2340 0 1 {name=l228 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2340 0 0 {name=MPu2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l229 lab=avdd}
C {lab_pin.sym} 1180 2340 0 0 {name=l230 lab=nr2}
C {lab_pin.sym} 1220 2370 0 1 {name=l231 lab=fb2}
C {lab_pin.sym} 1220 2340 0 1 {name=l232 lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=Cwp2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l233 lab=p2}
C {lab_pin.sym} 0 2630 0 0 {name=l234 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 240 2600 0 0 {name=Cwp2b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 240 2570 0 0 {name=l235 lab=p2b}
C {lab_pin.sym} 240 2630 0 0 {name=l236 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 480 2600 0 0 {name=Cwp2d model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 480 2570 0 0 {name=l237 lab=p2d}
C {lab_pin.sym} 480 2630 0 0 {name=l238 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 720 2600 0 0 {name=Cwp2db model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 720 2570 0 0 {name=l239 lab=p2db}
C {lab_pin.sym} 720 2630 0 0 {name=l240 lab=avss}
T {wiring of the phase lines} -20 2645 0 0 0.2 0.2 {}
T {reset} -20 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=MNrst1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l241 lab=rstib}
C {lab_pin.sym} -20 2900 0 0 {name=l242 lab=rst}
C {lab_pin.sym} 20 2930 0 1 {name=l243 lab=avss}
C {lab_pin.sym} 20 2900 0 1 {name=l244 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2900 0 0 {name=MPrst1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2870 0 1 {name=l245 lab=avdd}
C {lab_pin.sym} 220 2900 0 0 {name=l246 lab=rst}
C {lab_pin.sym} 260 2930 0 1 {name=l247 lab=rstib}
C {lab_pin.sym} 260 2900 0 1 {name=l248 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2900 0 0 {name=MNrst2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2870 0 1 {name=l249 lab=rsti}
C {lab_pin.sym} 460 2900 0 0 {name=l250 lab=rstib}
C {lab_pin.sym} 500 2930 0 1 {name=l251 lab=avss}
C {lab_pin.sym} 500 2900 0 1 {name=l252 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2900 0 0 {name=MPrst2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2870 0 1 {name=l253 lab=avdd}
C {lab_pin.sym} 700 2900 0 0 {name=l254 lab=rstib}
C {lab_pin.sym} 740 2930 0 1 {name=l255 lab=rsti}
C {lab_pin.sym} 740 2900 0 1 {name=l256 lab=avdd}
