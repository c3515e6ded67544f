v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -1200 -1170 0 0 {name=p2 lab=avss}
C {ipin.sym} -1200 -1140 0 0 {name=p3 lab=inp}
C {ipin.sym} -1200 -1110 0 0 {name=p4 lab=inn}
C {ipin.sym} -1200 -1080 0 0 {name=p5 lab=refp}
C {ipin.sym} -1200 -1050 0 0 {name=p6 lab=refn}
C {ipin.sym} -1200 -1020 0 0 {name=p7 lab=vcm}
C {ipin.sym} -1200 -990 0 0 {name=p8 lab=vcmi}
C {ipin.sym} -1200 -960 0 0 {name=p9 lab=vbp}
C {ipin.sym} -1200 -930 0 0 {name=p10 lab=vbpc}
C {ipin.sym} -1200 -900 0 0 {name=p11 lab=vbn}
C {ipin.sym} -1200 -870 0 0 {name=p12 lab=vbnc}
C {ipin.sym} -1200 -855 0 0 {name=p29 lab=vbcm}
C {ipin.sym} -1200 -840 0 0 {name=p13 lab=p1}
C {ipin.sym} -1200 -810 0 0 {name=p14 lab=p1b}
C {ipin.sym} -1200 -780 0 0 {name=p15 lab=p1d}
C {ipin.sym} -1200 -750 0 0 {name=p16 lab=p1db}
C {ipin.sym} -1200 -720 0 0 {name=p17 lab=p2}
C {ipin.sym} -1200 -690 0 0 {name=p18 lab=p2b}
C {ipin.sym} -1200 -660 0 0 {name=p19 lab=p2d}
C {ipin.sym} -1200 -630 0 0 {name=p20 lab=p2db}
C {ipin.sym} -1200 -600 0 0 {name=p21 lab=rsti}
C {ipin.sym} -1200 -570 0 0 {name=p22 lab=rstib}
C {ipin.sym} -1200 -540 0 0 {name=p23 lab=fbp}
C {ipin.sym} -1200 -510 0 0 {name=p24 lab=fbpb}
C {ipin.sym} -1200 -480 0 0 {name=p25 lab=fbn}
C {ipin.sym} -1200 -450 0 0 {name=p26 lab=fbnb}
C {opin.sym} -1200 -420 0 0 {name=p27 lab=x1p}
C {opin.sym} -1200 -390 0 0 {name=p28 lab=x1n}
C {int1_ota.sym} 1200 0 0 0 {name=x1}
C {lab_pin.sym} 1120 0 0 0 {name=l1 lab=sumn}
C {lab_pin.sym} 1120 20 0 0 {name=l2 lab=sump}
C {lab_pin.sym} 1120 40 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 1120 60 0 0 {name=l4 lab=vbpc}
C {lab_pin.sym} 1120 80 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 1120 100 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 1280 0 0 0 {name=l7 lab=x1p}
C {lab_pin.sym} 1280 20 0 0 {name=l8 lab=x1n}
C {lab_pin.sym} 1280 40 0 0 {name=l9 lab=cmc}
C {lab_pin.sym} 1280 60 0 0 {name=l10 lab=avdd}
C {lab_pin.sym} 1280 80 0 0 {name=l11 lab=avss}
T {OTA1, summing node sump inverts into x1p} 1140 -100 0 0 0.2 0.2 {}
C {int1_cmfb.sym} 1200 500 0 0 {name=x2}
C {lab_pin.sym} 1120 500 0 0 {name=l12 lab=x1p}
C {lab_pin.sym} 1120 520 0 0 {name=l13 lab=x1n}
C {lab_pin.sym} 1120 540 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 1120 560 0 0 {name=l15 lab=vbcm}
C {lab_pin.sym} 1120 580 0 0 {name=l16 lab=p1}
C {lab_pin.sym} 1120 600 0 0 {name=l17 lab=p1b}
C {lab_pin.sym} 1120 620 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 1120 640 0 0 {name=l19 lab=p2b}
C {lab_pin.sym} 1280 500 0 0 {name=l20 lab=cmc}
C {lab_pin.sym} 1280 520 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 1280 540 0 0 {name=l22 lab=avss}
C {int1_tg.sym} -600 -600 0 0 {name=x3}
C {lab_pin.sym} -680 -600 0 0 {name=l23 lab=inp}
C {lab_pin.sym} -680 -580 0 0 {name=l24 lab=p1d}
C {lab_pin.sym} -680 -560 0 0 {name=l25 lab=p1db}
C {lab_pin.sym} -520 -600 0 0 {name=l26 lab=botp}
C {lab_pin.sym} -520 -580 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} -520 -560 0 0 {name=l28 lab=avss}
C {int1_tg.sym} -300 -600 0 0 {name=x4}
C {lab_pin.sym} -380 -600 0 0 {name=l29 lab=inn}
C {lab_pin.sym} -380 -580 0 0 {name=l30 lab=p1d}
C {lab_pin.sym} -380 -560 0 0 {name=l31 lab=p1db}
C {lab_pin.sym} -220 -600 0 0 {name=l32 lab=botn}
C {lab_pin.sym} -220 -580 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} -220 -560 0 0 {name=l34 lab=avss}
C {int1_tg.sym} 0 -600 0 0 {name=x5}
C {lab_pin.sym} -80 -600 0 0 {name=l35 lab=refp}
C {lab_pin.sym} -80 -580 0 0 {name=l36 lab=fbp}
C {lab_pin.sym} -80 -560 0 0 {name=l37 lab=fbpb}
C {lab_pin.sym} 80 -600 0 0 {name=l38 lab=botp}
C {lab_pin.sym} 80 -580 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 80 -560 0 0 {name=l40 lab=avss}
C {int1_tg.sym} 300 -600 0 0 {name=x6}
C {lab_pin.sym} 220 -600 0 0 {name=l41 lab=refn}
C {lab_pin.sym} 220 -580 0 0 {name=l42 lab=fbn}
C {lab_pin.sym} 220 -560 0 0 {name=l43 lab=fbnb}
C {lab_pin.sym} 380 -600 0 0 {name=l44 lab=botp}
C {lab_pin.sym} 380 -580 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 380 -560 0 0 {name=l46 lab=avss}
C {int1_tg.sym} 600 -600 0 0 {name=x7}
C {lab_pin.sym} 520 -600 0 0 {name=l47 lab=refn}
C {lab_pin.sym} 520 -580 0 0 {name=l48 lab=fbp}
C {lab_pin.sym} 520 -560 0 0 {name=l49 lab=fbpb}
C {lab_pin.sym} 680 -600 0 0 {name=l50 lab=botn}
C {lab_pin.sym} 680 -580 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 680 -560 0 0 {name=l52 lab=avss}
C {int1_tg.sym} -600 -300 0 0 {name=x8}
C {lab_pin.sym} -680 -300 0 0 {name=l53 lab=refp}
C {lab_pin.sym} -680 -280 0 0 {name=l54 lab=fbn}
C {lab_pin.sym} -680 -260 0 0 {name=l55 lab=fbnb}
C {lab_pin.sym} -520 -300 0 0 {name=l56 lab=botn}
C {lab_pin.sym} -520 -280 0 0 {name=l57 lab=avdd}
C {lab_pin.sym} -520 -260 0 0 {name=l58 lab=avss}
C {int1_tg.sym} -300 -300 0 0 {name=x9}
C {lab_pin.sym} -380 -300 0 0 {name=l59 lab=vcmi}
C {lab_pin.sym} -380 -280 0 0 {name=l60 lab=p1}
C {lab_pin.sym} -380 -260 0 0 {name=l61 lab=p1b}
C {lab_pin.sym} -220 -300 0 0 {name=l62 lab=topp}
C {lab_pin.sym} -220 -280 0 0 {name=l63 lab=avdd}
C {lab_pin.sym} -220 -260 0 0 {name=l64 lab=avss}
C {int1_tg.sym} 0 -300 0 0 {name=x10}
C {lab_pin.sym} -80 -300 0 0 {name=l65 lab=vcmi}
C {lab_pin.sym} -80 -280 0 0 {name=l66 lab=p1}
C {lab_pin.sym} -80 -260 0 0 {name=l67 lab=p1b}
C {lab_pin.sym} 80 -300 0 0 {name=l68 lab=topn}
C {lab_pin.sym} 80 -280 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 80 -260 0 0 {name=l70 lab=avss}
C {int1_tg.sym} 300 -300 0 0 {name=x11}
C {lab_pin.sym} 220 -300 0 0 {name=l71 lab=topp}
C {lab_pin.sym} 220 -280 0 0 {name=l72 lab=p2}
C {lab_pin.sym} 220 -260 0 0 {name=l73 lab=p2b}
C {lab_pin.sym} 380 -300 0 0 {name=l74 lab=sump}
C {lab_pin.sym} 380 -280 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 380 -260 0 0 {name=l76 lab=avss}
C {int1_tg.sym} 600 -300 0 0 {name=x12}
C {lab_pin.sym} 520 -300 0 0 {name=l77 lab=topn}
C {lab_pin.sym} 520 -280 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 520 -260 0 0 {name=l79 lab=p2b}
C {lab_pin.sym} 680 -300 0 0 {name=l80 lab=sumn}
C {lab_pin.sym} 680 -280 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 680 -260 0 0 {name=l82 lab=avss}
C {int1_tgs.sym} -600 100 0 0 {name=x13}
C {lab_pin.sym} -680 100 0 0 {name=l83 lab=sump}
C {lab_pin.sym} -680 120 0 0 {name=l84 lab=rsti}
C {lab_pin.sym} -680 140 0 0 {name=l85 lab=rstib}
C {lab_pin.sym} -520 100 0 0 {name=l86 lab=vcmi}
C {lab_pin.sym} -520 120 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} -520 140 0 0 {name=l88 lab=avss}
T {reset} -660 0 0 0 0.2 0.2 {}
C {int1_tgs.sym} -300 100 0 0 {name=x14}
C {lab_pin.sym} -380 100 0 0 {name=l89 lab=sumn}
C {lab_pin.sym} -380 120 0 0 {name=l90 lab=rsti}
C {lab_pin.sym} -380 140 0 0 {name=l91 lab=rstib}
C {lab_pin.sym} -220 100 0 0 {name=l92 lab=vcmi}
C {lab_pin.sym} -220 120 0 0 {name=l93 lab=avdd}
C {lab_pin.sym} -220 140 0 0 {name=l94 lab=avss}
C {int1_tgs.sym} 0 100 0 0 {name=x15}
C {lab_pin.sym} -80 100 0 0 {name=l95 lab=x1p}
C {lab_pin.sym} -80 120 0 0 {name=l96 lab=rsti}
C {lab_pin.sym} -80 140 0 0 {name=l97 lab=rstib}
C {lab_pin.sym} 80 100 0 0 {name=l98 lab=x1n}
C {lab_pin.sym} 80 120 0 0 {name=l99 lab=avdd}
C {lab_pin.sym} 80 140 0 0 {name=l100 lab=avss}
C {sg13g2_pr/cap_cmim.sym} -1000 500 0 0 {name=C1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 470 0 0 {name=l101 lab=topp}
C {lab_pin.sym} -1000 530 0 0 {name=l102 lab=botp}
T {Cs1 1.2 pF, 8 units, kT/(OSR C) at 105 C} -980 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 500 0 0 {name=C2 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -900 470 0 0 {name=l103 lab=topp}
C {lab_pin.sym} -900 530 0 0 {name=l104 lab=botp}
C {sg13g2_pr/cap_cmim.sym} -800 500 0 0 {name=C3 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -800 470 0 0 {name=l105 lab=topp}
C {lab_pin.sym} -800 530 0 0 {name=l106 lab=botp}
C {sg13g2_pr/cap_cmim.sym} -700 500 0 0 {name=C4 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -700 470 0 0 {name=l107 lab=topp}
C {lab_pin.sym} -700 530 0 0 {name=l108 lab=botp}
C {sg13g2_pr/cap_cmim.sym} -600 500 0 0 {name=C5 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -600 470 0 0 {name=l109 lab=topp}
C {lab_pin.sym} -600 530 0 0 {name=l110 lab=botp}
C {sg13g2_pr/cap_cmim.sym} -500 500 0 0 {name=C6 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -500 470 0 0 {name=l111 lab=topp}
C {lab_pin.sym} -500 530 0 0 {name=l112 lab=botp}
C {sg13g2_pr/cap_cmim.sym} -400 500 0 0 {name=C7 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -400 470 0 0 {name=l113 lab=topp}
C {lab_pin.sym} -400 530 0 0 {name=l114 lab=botp}
C {sg13g2_pr/cap_cmim.sym} -300 500 0 0 {name=C8 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -300 470 0 0 {name=l115 lab=topp}
C {lab_pin.sym} -300 530 0 0 {name=l116 lab=botp}
C {sg13g2_pr/cap_cmim.sym} -1000 700 0 0 {name=C9 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 670 0 0 {name=l117 lab=topn}
C {lab_pin.sym} -1000 730 0 0 {name=l118 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -900 700 0 0 {name=C10 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -900 670 0 0 {name=l119 lab=topn}
C {lab_pin.sym} -900 730 0 0 {name=l120 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -800 700 0 0 {name=C11 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -800 670 0 0 {name=l121 lab=topn}
C {lab_pin.sym} -800 730 0 0 {name=l122 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -700 700 0 0 {name=C12 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -700 670 0 0 {name=l123 lab=topn}
C {lab_pin.sym} -700 730 0 0 {name=l124 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -600 700 0 0 {name=C13 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -600 670 0 0 {name=l125 lab=topn}
C {lab_pin.sym} -600 730 0 0 {name=l126 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -500 700 0 0 {name=C14 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -500 670 0 0 {name=l127 lab=topn}
C {lab_pin.sym} -500 730 0 0 {name=l128 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -400 700 0 0 {name=C15 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -400 670 0 0 {name=l129 lab=topn}
C {lab_pin.sym} -400 730 0 0 {name=l130 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -300 700 0 0 {name=C16 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -300 670 0 0 {name=l131 lab=topn}
C {lab_pin.sym} -300 730 0 0 {name=l132 lab=botn}
C {sg13g2_pr/cap_cmim.sym} -1000 1000 0 0 {name=C17 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 970 0 0 {name=l133 lab=sump}
C {lab_pin.sym} -1000 1030 0 0 {name=l134 lab=x1p}
T {Cf1 4.8 pF, 32 units, a1 = 0.25} -980 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 1000 0 0 {name=C18 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -900 970 0 0 {name=l135 lab=sump}
C {lab_pin.sym} -900 1030 0 0 {name=l136 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -800 1000 0 0 {name=C19 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -800 970 0 0 {name=l137 lab=sump}
C {lab_pin.sym} -800 1030 0 0 {name=l138 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -700 1000 0 0 {name=C20 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -700 970 0 0 {name=l139 lab=sump}
C {lab_pin.sym} -700 1030 0 0 {name=l140 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -600 1000 0 0 {name=C21 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -600 970 0 0 {name=l141 lab=sump}
C {lab_pin.sym} -600 1030 0 0 {name=l142 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -500 1000 0 0 {name=C22 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -500 970 0 0 {name=l143 lab=sump}
C {lab_pin.sym} -500 1030 0 0 {name=l144 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -400 1000 0 0 {name=C23 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -400 970 0 0 {name=l145 lab=sump}
C {lab_pin.sym} -400 1030 0 0 {name=l146 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -300 1000 0 0 {name=C24 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -300 970 0 0 {name=l147 lab=sump}
C {lab_pin.sym} -300 1030 0 0 {name=l148 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -200 1000 0 0 {name=C25 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -200 970 0 0 {name=l149 lab=sump}
C {lab_pin.sym} -200 1030 0 0 {name=l150 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -100 1000 0 0 {name=C26 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -100 970 0 0 {name=l151 lab=sump}
C {lab_pin.sym} -100 1030 0 0 {name=l152 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C27 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l153 lab=sump}
C {lab_pin.sym} 0 1030 0 0 {name=l154 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=C28 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l155 lab=sump}
C {lab_pin.sym} 100 1030 0 0 {name=l156 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C29 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l157 lab=sump}
C {lab_pin.sym} 200 1030 0 0 {name=l158 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C30 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l159 lab=sump}
C {lab_pin.sym} 300 1030 0 0 {name=l160 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C31 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l161 lab=sump}
C {lab_pin.sym} 400 1030 0 0 {name=l162 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=C32 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l163 lab=sump}
C {lab_pin.sym} 500 1030 0 0 {name=l164 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -1000 1100 0 0 {name=C33 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 1070 0 0 {name=l165 lab=sump}
C {lab_pin.sym} -1000 1130 0 0 {name=l166 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -900 1100 0 0 {name=C34 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -900 1070 0 0 {name=l167 lab=sump}
C {lab_pin.sym} -900 1130 0 0 {name=l168 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -800 1100 0 0 {name=C35 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -800 1070 0 0 {name=l169 lab=sump}
C {lab_pin.sym} -800 1130 0 0 {name=l170 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -700 1100 0 0 {name=C36 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -700 1070 0 0 {name=l171 lab=sump}
C {lab_pin.sym} -700 1130 0 0 {name=l172 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -600 1100 0 0 {name=C37 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -600 1070 0 0 {name=l173 lab=sump}
C {lab_pin.sym} -600 1130 0 0 {name=l174 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -500 1100 0 0 {name=C38 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -500 1070 0 0 {name=l175 lab=sump}
C {lab_pin.sym} -500 1130 0 0 {name=l176 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -400 1100 0 0 {name=C39 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -400 1070 0 0 {name=l177 lab=sump}
C {lab_pin.sym} -400 1130 0 0 {name=l178 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -300 1100 0 0 {name=C40 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1070 0 0 {name=l179 lab=sump}
C {lab_pin.sym} -300 1130 0 0 {name=l180 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -200 1100 0 0 {name=C41 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -200 1070 0 0 {name=l181 lab=sump}
C {lab_pin.sym} -200 1130 0 0 {name=l182 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -100 1100 0 0 {name=C42 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1070 0 0 {name=l183 lab=sump}
C {lab_pin.sym} -100 1130 0 0 {name=l184 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C43 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l185 lab=sump}
C {lab_pin.sym} 0 1130 0 0 {name=l186 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=C44 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l187 lab=sump}
C {lab_pin.sym} 100 1130 0 0 {name=l188 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=C45 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l189 lab=sump}
C {lab_pin.sym} 200 1130 0 0 {name=l190 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=C46 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l191 lab=sump}
C {lab_pin.sym} 300 1130 0 0 {name=l192 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=C47 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l193 lab=sump}
C {lab_pin.sym} 400 1130 0 0 {name=l194 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=C48 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l195 lab=sump}
C {lab_pin.sym} 500 1130 0 0 {name=l196 lab=x1p}
C {sg13g2_pr/cap_cmim.sym} -1000 1300 0 0 {name=C49 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 1270 0 0 {name=l197 lab=sumn}
C {lab_pin.sym} -1000 1330 0 0 {name=l198 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -900 1300 0 0 {name=C50 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -900 1270 0 0 {name=l199 lab=sumn}
C {lab_pin.sym} -900 1330 0 0 {name=l200 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -800 1300 0 0 {name=C51 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -800 1270 0 0 {name=l201 lab=sumn}
C {lab_pin.sym} -800 1330 0 0 {name=l202 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -700 1300 0 0 {name=C52 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -700 1270 0 0 {name=l203 lab=sumn}
C {lab_pin.sym} -700 1330 0 0 {name=l204 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -600 1300 0 0 {name=C53 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -600 1270 0 0 {name=l205 lab=sumn}
C {lab_pin.sym} -600 1330 0 0 {name=l206 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -500 1300 0 0 {name=C54 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -500 1270 0 0 {name=l207 lab=sumn}
C {lab_pin.sym} -500 1330 0 0 {name=l208 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -400 1300 0 0 {name=C55 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -400 1270 0 0 {name=l209 lab=sumn}
C {lab_pin.sym} -400 1330 0 0 {name=l210 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -300 1300 0 0 {name=C56 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1270 0 0 {name=l211 lab=sumn}
C {lab_pin.sym} -300 1330 0 0 {name=l212 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -200 1300 0 0 {name=C57 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -200 1270 0 0 {name=l213 lab=sumn}
C {lab_pin.sym} -200 1330 0 0 {name=l214 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -100 1300 0 0 {name=C58 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1270 0 0 {name=l215 lab=sumn}
C {lab_pin.sym} -100 1330 0 0 {name=l216 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C59 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l217 lab=sumn}
C {lab_pin.sym} 0 1330 0 0 {name=l218 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 100 1300 0 0 {name=C60 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1270 0 0 {name=l219 lab=sumn}
C {lab_pin.sym} 100 1330 0 0 {name=l220 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=C61 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l221 lab=sumn}
C {lab_pin.sym} 200 1330 0 0 {name=l222 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=C62 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l223 lab=sumn}
C {lab_pin.sym} 300 1330 0 0 {name=l224 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=C63 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l225 lab=sumn}
C {lab_pin.sym} 400 1330 0 0 {name=l226 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 500 1300 0 0 {name=C64 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1270 0 0 {name=l227 lab=sumn}
C {lab_pin.sym} 500 1330 0 0 {name=l228 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -1000 1400 0 0 {name=C65 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 1370 0 0 {name=l229 lab=sumn}
C {lab_pin.sym} -1000 1430 0 0 {name=l230 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -900 1400 0 0 {name=C66 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -900 1370 0 0 {name=l231 lab=sumn}
C {lab_pin.sym} -900 1430 0 0 {name=l232 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -800 1400 0 0 {name=C67 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -800 1370 0 0 {name=l233 lab=sumn}
C {lab_pin.sym} -800 1430 0 0 {name=l234 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -700 1400 0 0 {name=C68 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -700 1370 0 0 {name=l235 lab=sumn}
C {lab_pin.sym} -700 1430 0 0 {name=l236 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -600 1400 0 0 {name=C69 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -600 1370 0 0 {name=l237 lab=sumn}
C {lab_pin.sym} -600 1430 0 0 {name=l238 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -500 1400 0 0 {name=C70 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -500 1370 0 0 {name=l239 lab=sumn}
C {lab_pin.sym} -500 1430 0 0 {name=l240 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -400 1400 0 0 {name=C71 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -400 1370 0 0 {name=l241 lab=sumn}
C {lab_pin.sym} -400 1430 0 0 {name=l242 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -300 1400 0 0 {name=C72 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1370 0 0 {name=l243 lab=sumn}
C {lab_pin.sym} -300 1430 0 0 {name=l244 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -200 1400 0 0 {name=C73 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -200 1370 0 0 {name=l245 lab=sumn}
C {lab_pin.sym} -200 1430 0 0 {name=l246 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} -100 1400 0 0 {name=C74 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1370 0 0 {name=l247 lab=sumn}
C {lab_pin.sym} -100 1430 0 0 {name=l248 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C75 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l249 lab=sumn}
C {lab_pin.sym} 0 1430 0 0 {name=l250 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=C76 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1370 0 0 {name=l251 lab=sumn}
C {lab_pin.sym} 100 1430 0 0 {name=l252 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=C77 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l253 lab=sumn}
C {lab_pin.sym} 200 1430 0 0 {name=l254 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=C78 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l255 lab=sumn}
C {lab_pin.sym} 300 1430 0 0 {name=l256 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=C79 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l257 lab=sumn}
C {lab_pin.sym} 400 1430 0 0 {name=l258 lab=x1n}
C {sg13g2_pr/cap_cmim.sym} 500 1400 0 0 {name=C80 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l259 lab=sumn}
C {lab_pin.sym} 500 1430 0 0 {name=l260 lab=x1n}
