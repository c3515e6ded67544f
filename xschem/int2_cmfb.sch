v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CC2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=ctrl}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=outn}
T {Cc 100 fF per side} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CR1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=rcp}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=rop}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CR2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=rcn}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=ron}
T {Cr 100 fF, halves the cm error each clock} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ctrl}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=avss}
C {int2_tg.sym} 0 200 0 0 {name=x2 wn=1u wp=1u}
C {lab_pin.sym} 0 200 0 0 {name=l11 lab=rcp}
C {lab_pin.sym} 0 220 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 0 240 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 0 260 0 0 {name=l14 lab=p1b}
C {lab_pin.sym} 0 280 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 0 300 0 0 {name=l16 lab=avss}
C {int2_tg.sym} 320 200 0 0 {name=x4 wn=1u wp=1u}
C {lab_pin.sym} 320 200 0 0 {name=l17 lab=rcn}
C {lab_pin.sym} 320 220 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 320 240 0 0 {name=l19 lab=p1}
C {lab_pin.sym} 320 260 0 0 {name=l20 lab=p1b}
C {lab_pin.sym} 320 280 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 320 300 0 0 {name=l22 lab=avss}
T {pmos halves off near vbn at every corner, drawn at the nmos width so that their overlap charge offsets that of the nmos,
and the dummy is left with channel charge, which it tracks. x2 and x4 cancel on Cr what x6 and x8 draw as p2 rises} 0 320 0 0 0.2 0.2 {}
C {int2_tg.sym} 0 400 0 0 {name=x6 wn=1u wp=1u}
C {lab_pin.sym} 0 400 0 0 {name=l60 lab=rcp}
C {lab_pin.sym} 0 420 0 0 {name=l61 lab=ctrl}
C {lab_pin.sym} 0 440 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 0 460 0 0 {name=l63 lab=p2b}
C {lab_pin.sym} 0 480 0 0 {name=l64 lab=avdd}
C {lab_pin.sym} 0 500 0 0 {name=l65 lab=avss}
C {int2_tg.sym} 320 400 0 0 {name=x8 wn=1u wp=1u}
C {lab_pin.sym} 320 400 0 0 {name=l66 lab=rcn}
C {lab_pin.sym} 320 420 0 0 {name=l67 lab=ctrl}
C {lab_pin.sym} 320 440 0 0 {name=l68 lab=p2}
C {lab_pin.sym} 320 460 0 0 {name=l69 lab=p2b}
C {lab_pin.sym} 320 480 0 0 {name=l70 lab=avdd}
C {lab_pin.sym} 320 500 0 0 {name=l71 lab=avss}
T {open on p2, ahead of the output side on p2d, so only their own charge reaches ctrl} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MD l=0.45u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=ctrl}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=p2b}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=ctrl}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=avss}
T {dummy for the ctrl side of x6 and x8: ctrl takes more than half of their channel charge, and the pmos halves
take back part of it, so 1.1u balances the phases} 600 560 0 0 0.2 0.2 {}
C {int2_tg.sym} 0 600 0 0 {name=x1}
C {lab_pin.sym} 0 600 0 0 {name=l31 lab=rop}
C {lab_pin.sym} 0 620 0 0 {name=l32 lab=vcm}
C {lab_pin.sym} 0 640 0 0 {name=l33 lab=p1d}
C {lab_pin.sym} 0 660 0 0 {name=l34 lab=p1db}
C {lab_pin.sym} 0 680 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 0 700 0 0 {name=l36 lab=avss}
C {int2_tg.sym} 320 600 0 0 {name=x3}
C {lab_pin.sym} 320 600 0 0 {name=l37 lab=ron}
C {lab_pin.sym} 320 620 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 320 640 0 0 {name=l39 lab=p1d}
C {lab_pin.sym} 320 660 0 0 {name=l40 lab=p1db}
C {lab_pin.sym} 320 680 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 320 700 0 0 {name=l42 lab=avss}
C {int2_tg.sym} 640 600 0 0 {name=x5}
C {lab_pin.sym} 640 600 0 0 {name=l43 lab=rop}
C {lab_pin.sym} 640 620 0 0 {name=l44 lab=outp}
C {lab_pin.sym} 640 640 0 0 {name=l45 lab=p2d}
C {lab_pin.sym} 640 660 0 0 {name=l46 lab=p2db}
C {lab_pin.sym} 640 680 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 640 700 0 0 {name=l48 lab=avss}
C {int2_tg.sym} 960 600 0 0 {name=x7}
C {lab_pin.sym} 960 600 0 0 {name=l49 lab=ron}
C {lab_pin.sym} 960 620 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 960 640 0 0 {name=l51 lab=p2d}
C {lab_pin.sym} 960 660 0 0 {name=l52 lab=p2db}
C {lab_pin.sym} 960 680 0 0 {name=l53 lab=avdd}
C {lab_pin.sym} 960 700 0 0 {name=l54 lab=avss}
T {output side on p1d and p2d, after the switches at vbn and ctrl have opened} 0 760 0 0 0.2 0.2 {}
T {Cr refreshed in phi1, across Cc in phi2, away from the decision at the rise of p1} 0 800 0 0 0.2 0.2 {}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=avss}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=ctrl}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=vcm}
C {iopin.sym} -600 -390 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=p1}
C {iopin.sym} -600 -345 0 0 {name=p15 lab=p1b}
C {iopin.sym} -600 -330 0 0 {name=p9 lab=p2}
C {iopin.sym} -600 -300 0 0 {name=p10 lab=p2b}
C {iopin.sym} -600 -270 0 0 {name=p11 lab=p1d}
C {iopin.sym} -600 -240 0 0 {name=p12 lab=p1db}
C {iopin.sym} -600 -210 0 0 {name=p13 lab=p2d}
C {iopin.sym} -600 -180 0 0 {name=p14 lab=p2db}
