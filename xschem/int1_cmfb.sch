v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=cmc}
T {Cc 150 fF per side} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=crtp}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=crbp}
T {Cr 300 fF per side, two units, so that a common-mode error falls by about 3 each clock} 620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C4 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=crtn}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=crbn}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C8 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l63 lab=crtp}
C {lab_pin.sym} 700 30 0 0 {name=l64 lab=crbp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C9 model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l65 lab=crtn}
C {lab_pin.sym} 900 30 0 0 {name=l66 lab=crbn}
C {int1_tgs.sym} 0 400 0 0 {name=x1}
C {lab_pin.sym} -80 400 0 0 {name=l9 lab=crtp}
C {lab_pin.sym} -80 420 0 0 {name=l10 lab=p2}
C {lab_pin.sym} -80 440 0 0 {name=l11 lab=p2b}
C {lab_pin.sym} 80 400 0 0 {name=l12 lab=vcm}
C {lab_pin.sym} 80 420 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 80 440 0 0 {name=l14 lab=avss}
C {int1_tgs.sym} 300 400 0 0 {name=x2}
C {lab_pin.sym} 220 400 0 0 {name=l15 lab=crbp}
C {lab_pin.sym} 220 420 0 0 {name=l16 lab=p2}
C {lab_pin.sym} 220 440 0 0 {name=l17 lab=p2b}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 380 420 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 380 440 0 0 {name=l20 lab=avss}
C {int1_tgs.sym} 600 400 0 0 {name=x3}
C {lab_pin.sym} 520 400 0 0 {name=l21 lab=crtn}
C {lab_pin.sym} 520 420 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 520 440 0 0 {name=l23 lab=p2b}
C {lab_pin.sym} 680 400 0 0 {name=l24 lab=vcm}
C {lab_pin.sym} 680 420 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} 680 440 0 0 {name=l26 lab=avss}
C {int1_tgs.sym} 900 400 0 0 {name=x4}
C {lab_pin.sym} 820 400 0 0 {name=l27 lab=crbn}
C {lab_pin.sym} 820 420 0 0 {name=l28 lab=p2}
C {lab_pin.sym} 820 440 0 0 {name=l29 lab=p2b}
C {lab_pin.sym} 980 400 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 980 420 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 980 440 0 0 {name=l32 lab=avss}
C {int1_tgs.sym} 0 700 0 0 {name=x5}
C {lab_pin.sym} -80 700 0 0 {name=l33 lab=crtp}
C {lab_pin.sym} -80 720 0 0 {name=l34 lab=p1}
C {lab_pin.sym} -80 740 0 0 {name=l35 lab=p1b}
C {lab_pin.sym} 80 700 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 80 720 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 80 740 0 0 {name=l38 lab=avss}
C {int1_tgs.sym} 300 700 0 0 {name=x6}
C {lab_pin.sym} 220 700 0 0 {name=l39 lab=crbp}
C {lab_pin.sym} 220 720 0 0 {name=l40 lab=p1}
C {lab_pin.sym} 220 740 0 0 {name=l41 lab=p1b}
C {lab_pin.sym} 380 700 0 0 {name=l42 lab=cmc}
C {lab_pin.sym} 380 720 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 380 740 0 0 {name=l44 lab=avss}
C {int1_tgs.sym} 600 700 0 0 {name=x7}
C {lab_pin.sym} 520 700 0 0 {name=l45 lab=crtn}
C {lab_pin.sym} 520 720 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 520 740 0 0 {name=l47 lab=p1b}
C {lab_pin.sym} 680 700 0 0 {name=l48 lab=outn}
C {lab_pin.sym} 680 720 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 680 740 0 0 {name=l50 lab=avss}
C {int1_tgs.sym} 900 700 0 0 {name=x8}
C {lab_pin.sym} 820 700 0 0 {name=l51 lab=crbn}
C {lab_pin.sym} 820 720 0 0 {name=l52 lab=p1}
C {lab_pin.sym} 820 740 0 0 {name=l53 lab=p1b}
C {lab_pin.sym} 980 700 0 0 {name=l54 lab=cmc}
C {lab_pin.sym} 980 720 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 980 740 0 0 {name=l56 lab=avss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=cmc}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=p1}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=p1b}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=p2}
C {iopin.sym} -400 0 0 0 {name=p11 lab=p2b}
