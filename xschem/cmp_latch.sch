v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=r}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=midv}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=midv}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=v}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
T {two in series still pull v up in about 1 ns against the select gate} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=v}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=r}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l13 lab=v}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 420 430 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 420 400 0 1 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=midvb}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M6 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=midvb}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=v}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=vb}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=s}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=v}
C {lab_pin.sym} 1220 430 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 1220 400 0 1 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l33 lab=vb}
C {lab_pin.sym} 1580 400 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 1620 430 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 1620 400 0 1 {name=l36 lab=avss}
T {reset: sets v against the series pmos of vb, which let go as soon as v rises} 1690 390 0 0 0.2 0.2 {}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=s}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=r}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=rst}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=v}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=vb}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=avdd}
C {iopin.sym} -600 -390 0 0 {name=p7 lab=avss}
