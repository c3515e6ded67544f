v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA10 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tap}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bap}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CA11 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=tap}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=bap}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB10 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=tap}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=bbp}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CF10 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF11 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CF12 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF13 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CF14 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF15 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CF16 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CF17 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CA20 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 lab=tan}
C {lab_pin.sym} 1200 30 0 0 {name=l24 lab=ban}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CA21 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l25 lab=tan}
C {lab_pin.sym} 1300 30 0 0 {name=l26 lab=ban}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CB20 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=tan}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=bbn}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CF20 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 1500 30 0 0 {name=l30 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CF21 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 1600 30 0 0 {name=l32 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CF22 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 1700 30 0 0 {name=l34 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CF23 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 1800 30 0 0 {name=l36 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=CF24 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 1900 30 0 0 {name=l38 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CF25 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 2000 30 0 0 {name=l40 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CF26 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 2100 30 0 0 {name=l42 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CF27 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 2200 30 0 0 {name=l44 lab=outn}
T {Cs2a 2, Cs2b 1, Cf2 8 units of 100 fF per side: a2 = 0.25, a2 c2 = 0.125} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l45 lab=tap}
C {lab_pin.sym} 0 230 0 0 {name=l46 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 100 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l47 lab=tan}
C {lab_pin.sym} 100 230 0 0 {name=l48 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l49 lab=bap}
C {lab_pin.sym} 200 230 0 0 {name=l50 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l51 lab=ban}
C {lab_pin.sym} 300 230 0 0 {name=l52 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l53 lab=bbp}
C {lab_pin.sym} 400 230 0 0 {name=l54 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l55 lab=bbn}
C {lab_pin.sym} 500 230 0 0 {name=l56 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l57 lab=inp}
C {lab_pin.sym} 600 230 0 0 {name=l58 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 700 230 0 0 {name=l60 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 800 230 0 0 {name=l62 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 900 230 0 0 {name=l64 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l65 lab=p1}
C {lab_pin.sym} 1000 230 0 0 {name=l66 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l67 lab=p1b}
C {lab_pin.sym} 1100 230 0 0 {name=l68 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l69 lab=p1d}
C {lab_pin.sym} 1200 230 0 0 {name=l70 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l71 lab=p1db}
C {lab_pin.sym} 1300 230 0 0 {name=l72 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=C15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l73 lab=p2}
C {lab_pin.sym} 1400 230 0 0 {name=l74 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C16 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l75 lab=p2b}
C {lab_pin.sym} 1500 230 0 0 {name=l76 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=C17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l77 lab=p2d}
C {lab_pin.sym} 1600 230 0 0 {name=l78 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=C18 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l79 lab=p2db}
C {lab_pin.sym} 1700 230 0 0 {name=l80 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=C19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l81 lab=fbp}
C {lab_pin.sym} 1800 230 0 0 {name=l82 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1900 200 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l83 lab=fbpb}
C {lab_pin.sym} 1900 230 0 0 {name=l84 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l85 lab=fbn}
C {lab_pin.sym} 2000 230 0 0 {name=l86 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=C22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l87 lab=fbnb}
C {lab_pin.sym} 2100 230 0 0 {name=l88 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=C23 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l89 lab=rsti}
C {lab_pin.sym} 2200 230 0 0 {name=l90 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2300 200 0 0 {name=C24 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l91 lab=rstib}
C {lab_pin.sym} 2300 230 0 0 {name=l92 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=C25 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l93 lab=vcmi}
C {lab_pin.sym} 2400 230 0 0 {name=l94 lab=avss}
T {wire loads} 0 270 0 0 0.2 0.2 {}
C {int2_tg.sym} 0 400 0 0 {name=x1 wn=2u wp=2u}
C {lab_pin.sym} 0 400 0 0 {name=l95 lab=tap}
C {lab_pin.sym} 0 420 0 0 {name=l96 lab=vcmi}
C {lab_pin.sym} 0 440 0 0 {name=l97 lab=p1}
C {lab_pin.sym} 0 460 0 0 {name=l98 lab=p1b}
C {lab_pin.sym} 0 480 0 0 {name=l99 lab=avdd}
C {lab_pin.sym} 0 500 0 0 {name=l100 lab=avss}
C {int2_tg.sym} 320 400 0 0 {name=x2 wn=2u wp=2u}
C {lab_pin.sym} 320 400 0 0 {name=l101 lab=tap}
C {lab_pin.sym} 320 420 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 320 440 0 0 {name=l103 lab=p2}
C {lab_pin.sym} 320 460 0 0 {name=l104 lab=p2b}
C {lab_pin.sym} 320 480 0 0 {name=l105 lab=avdd}
C {lab_pin.sym} 320 500 0 0 {name=l106 lab=avss}
C {int2_tg.sym} 640 400 0 0 {name=x3}
C {lab_pin.sym} 640 400 0 0 {name=l107 lab=bap}
C {lab_pin.sym} 640 420 0 0 {name=l108 lab=x1p}
C {lab_pin.sym} 640 440 0 0 {name=l109 lab=p1d}
C {lab_pin.sym} 640 460 0 0 {name=l110 lab=p1db}
C {lab_pin.sym} 640 480 0 0 {name=l111 lab=avdd}
C {lab_pin.sym} 640 500 0 0 {name=l112 lab=avss}
C {int2_tg.sym} 960 400 0 0 {name=x4}
C {lab_pin.sym} 960 400 0 0 {name=l113 lab=bap}
C {lab_pin.sym} 960 420 0 0 {name=l114 lab=vcm}
C {lab_pin.sym} 960 440 0 0 {name=l115 lab=p2d}
C {lab_pin.sym} 960 460 0 0 {name=l116 lab=p2db}
C {lab_pin.sym} 960 480 0 0 {name=l117 lab=avdd}
C {lab_pin.sym} 960 500 0 0 {name=l118 lab=avss}
C {int2_tg.sym} 1280 400 0 0 {name=x5}
C {lab_pin.sym} 1280 400 0 0 {name=l119 lab=bbp}
C {lab_pin.sym} 1280 420 0 0 {name=l120 lab=vcm}
C {lab_pin.sym} 1280 440 0 0 {name=l121 lab=p1d}
C {lab_pin.sym} 1280 460 0 0 {name=l122 lab=p1db}
C {lab_pin.sym} 1280 480 0 0 {name=l123 lab=avdd}
C {lab_pin.sym} 1280 500 0 0 {name=l124 lab=avss}
C {int2_tg.sym} 1600 400 0 0 {name=x6}
C {lab_pin.sym} 1600 400 0 0 {name=l125 lab=bbp}
C {lab_pin.sym} 1600 420 0 0 {name=l126 lab=refp}
C {lab_pin.sym} 1600 440 0 0 {name=l127 lab=fbp}
C {lab_pin.sym} 1600 460 0 0 {name=l128 lab=fbpb}
C {lab_pin.sym} 1600 480 0 0 {name=l129 lab=avdd}
C {lab_pin.sym} 1600 500 0 0 {name=l130 lab=avss}
C {int2_tg.sym} 0 600 0 0 {name=x7}
C {lab_pin.sym} 0 600 0 0 {name=l131 lab=bbp}
C {lab_pin.sym} 0 620 0 0 {name=l132 lab=refn}
C {lab_pin.sym} 0 640 0 0 {name=l133 lab=fbn}
C {lab_pin.sym} 0 660 0 0 {name=l134 lab=fbnb}
C {lab_pin.sym} 0 680 0 0 {name=l135 lab=avdd}
C {lab_pin.sym} 0 700 0 0 {name=l136 lab=avss}
C {int2_tg.sym} 320 600 0 0 {name=x8 wn=2u wp=2u}
C {lab_pin.sym} 320 600 0 0 {name=l137 lab=tan}
C {lab_pin.sym} 320 620 0 0 {name=l138 lab=vcmi}
C {lab_pin.sym} 320 640 0 0 {name=l139 lab=p1}
C {lab_pin.sym} 320 660 0 0 {name=l140 lab=p1b}
C {lab_pin.sym} 320 680 0 0 {name=l141 lab=avdd}
C {lab_pin.sym} 320 700 0 0 {name=l142 lab=avss}
C {int2_tg.sym} 640 600 0 0 {name=x9 wn=2u wp=2u}
C {lab_pin.sym} 640 600 0 0 {name=l143 lab=tan}
C {lab_pin.sym} 640 620 0 0 {name=l144 lab=inp}
C {lab_pin.sym} 640 640 0 0 {name=l145 lab=p2}
C {lab_pin.sym} 640 660 0 0 {name=l146 lab=p2b}
C {lab_pin.sym} 640 680 0 0 {name=l147 lab=avdd}
C {lab_pin.sym} 640 700 0 0 {name=l148 lab=avss}
C {int2_tg.sym} 960 600 0 0 {name=x10}
C {lab_pin.sym} 960 600 0 0 {name=l149 lab=ban}
C {lab_pin.sym} 960 620 0 0 {name=l150 lab=x1n}
C {lab_pin.sym} 960 640 0 0 {name=l151 lab=p1d}
C {lab_pin.sym} 960 660 0 0 {name=l152 lab=p1db}
C {lab_pin.sym} 960 680 0 0 {name=l153 lab=avdd}
C {lab_pin.sym} 960 700 0 0 {name=l154 lab=avss}
C {int2_tg.sym} 1280 600 0 0 {name=x11}
C {lab_pin.sym} 1280 600 0 0 {name=l155 lab=ban}
C {lab_pin.sym} 1280 620 0 0 {name=l156 lab=vcm}
C {lab_pin.sym} 1280 640 0 0 {name=l157 lab=p2d}
C {lab_pin.sym} 1280 660 0 0 {name=l158 lab=p2db}
C {lab_pin.sym} 1280 680 0 0 {name=l159 lab=avdd}
C {lab_pin.sym} 1280 700 0 0 {name=l160 lab=avss}
C {int2_tg.sym} 1600 600 0 0 {name=x12}
C {lab_pin.sym} 1600 600 0 0 {name=l161 lab=bbn}
C {lab_pin.sym} 1600 620 0 0 {name=l162 lab=vcm}
C {lab_pin.sym} 1600 640 0 0 {name=l163 lab=p1d}
C {lab_pin.sym} 1600 660 0 0 {name=l164 lab=p1db}
C {lab_pin.sym} 1600 680 0 0 {name=l165 lab=avdd}
C {lab_pin.sym} 1600 700 0 0 {name=l166 lab=avss}
C {int2_tg.sym} 0 800 0 0 {name=x13}
C {lab_pin.sym} 0 800 0 0 {name=l167 lab=bbn}
C {lab_pin.sym} 0 820 0 0 {name=l168 lab=refn}
C {lab_pin.sym} 0 840 0 0 {name=l169 lab=fbp}
C {lab_pin.sym} 0 860 0 0 {name=l170 lab=fbpb}
C {lab_pin.sym} 0 880 0 0 {name=l171 lab=avdd}
C {lab_pin.sym} 0 900 0 0 {name=l172 lab=avss}
C {int2_tg.sym} 320 800 0 0 {name=x14}
C {lab_pin.sym} 320 800 0 0 {name=l173 lab=bbn}
C {lab_pin.sym} 320 820 0 0 {name=l174 lab=refp}
C {lab_pin.sym} 320 840 0 0 {name=l175 lab=fbn}
C {lab_pin.sym} 320 860 0 0 {name=l176 lab=fbnb}
C {lab_pin.sym} 320 880 0 0 {name=l177 lab=avdd}
C {lab_pin.sym} 320 900 0 0 {name=l178 lab=avss}
C {int2_tg.sym} 640 800 0 0 {name=x15 wn=2u wp=2u}
C {lab_pin.sym} 640 800 0 0 {name=l179 lab=inn}
C {lab_pin.sym} 640 820 0 0 {name=l180 lab=vcmi}
C {lab_pin.sym} 640 840 0 0 {name=l181 lab=rsti}
C {lab_pin.sym} 640 860 0 0 {name=l182 lab=rstib}
C {lab_pin.sym} 640 880 0 0 {name=l183 lab=avdd}
C {lab_pin.sym} 640 900 0 0 {name=l184 lab=avss}
C {int2_tg.sym} 960 800 0 0 {name=x16 wn=2u wp=2u}
C {lab_pin.sym} 960 800 0 0 {name=l185 lab=inp}
C {lab_pin.sym} 960 820 0 0 {name=l186 lab=vcmi}
C {lab_pin.sym} 960 840 0 0 {name=l187 lab=rsti}
C {lab_pin.sym} 960 860 0 0 {name=l188 lab=rstib}
C {lab_pin.sym} 960 880 0 0 {name=l189 lab=avdd}
C {lab_pin.sym} 960 900 0 0 {name=l190 lab=avss}
C {int2_tg.sym} 1280 800 0 0 {name=x17}
C {lab_pin.sym} 1280 800 0 0 {name=l191 lab=outp}
C {lab_pin.sym} 1280 820 0 0 {name=l192 lab=outn}
C {lab_pin.sym} 1280 840 0 0 {name=l193 lab=rsti}
C {lab_pin.sym} 1280 860 0 0 {name=l194 lab=rstib}
C {lab_pin.sym} 1280 880 0 0 {name=l195 lab=avdd}
C {lab_pin.sym} 1280 900 0 0 {name=l196 lab=avss}
T {v = 1 puts the outp side Cs2b on refp and the outn side on refn} 0 1700 0 0 0.2 0.2 {}
T {gates at vcmi and the summing nodes (x1, x2, x8, x9, x15, x16): the pmos is off below about 1.2 V at every corner,
so it is drawn at the nmos width, where its overlap charge offsets that of the nmos} 0 1740 0 0 0.2 0.2 {}
T {dac gates at 2u and 4u: at refp the pmos alone conducts, 2.3 to 3.1 kOhm, and at refn the nmos, 0.6 to 1.8 kOhm} 0 1820 0 0 0.2 0.2 {}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=avss}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=x1p}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=x1n}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=refp}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=refn}
C {iopin.sym} -600 -390 0 0 {name=p7 lab=vcm}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=vcmi}
C {iopin.sym} -600 -330 0 0 {name=p9 lab=p1}
C {iopin.sym} -600 -300 0 0 {name=p10 lab=p1b}
C {iopin.sym} -600 -270 0 0 {name=p11 lab=p1d}
C {iopin.sym} -600 -240 0 0 {name=p12 lab=p1db}
C {iopin.sym} -600 -210 0 0 {name=p13 lab=p2}
C {iopin.sym} -600 -180 0 0 {name=p14 lab=p2b}
C {iopin.sym} -600 -150 0 0 {name=p15 lab=p2d}
C {iopin.sym} -600 -120 0 0 {name=p16 lab=p2db}
C {iopin.sym} -600 -90 0 0 {name=p17 lab=rsti}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=rstib}
C {iopin.sym} -600 -30 0 0 {name=p19 lab=fbp}
C {iopin.sym} -600 0 0 0 {name=p20 lab=fbpb}
C {iopin.sym} -600 30 0 0 {name=p21 lab=fbn}
C {iopin.sym} -600 60 0 0 {name=p22 lab=fbnb}
C {iopin.sym} -600 90 0 0 {name=p23 lab=inp}
C {iopin.sym} -600 120 0 0 {name=p24 lab=inn}
C {iopin.sym} -600 150 0 0 {name=p25 lab=outp}
C {iopin.sym} -600 180 0 0 {name=p26 lab=outn}
