v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {tail, evaluates while p1 is high} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tl}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=avss}
T {input pair, 1 mV resolved well inside 100 ns} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=tl}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=avss}
T {cross-coupled latch} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l17 lab=rb}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 820 230 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 820 200 0 1 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=rb}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=sb}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=rb}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=sb}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=avdd}
T {precharge in phi2} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 420 630 0 1 {name=l35 lab=rb}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 630 0 1 {name=l39 lab=dp}
C {lab_pin.sym} 820 600 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1220 630 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=sb}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=force}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=dp}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=avss}
T {forced decision: beside M3, it lets sb fall first while force is high, and the latch
keeps that state until clk falls, so a force released in phi1 starts no evaluation.
It ends on dp, not on tl, because tl would float high at -40 C in phi2} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=rb}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=avss}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=dn}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=avss}
T {dummy, matches the load of M11 on rb} 1690 190 0 0 0.2 0.2 {}
T {sb falls when inp is above inn} 0 750 0 0 0.2 0.2 {}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=avss}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=clk}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=inp}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=inn}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=sb}
C {iopin.sym} -600 -390 0 0 {name=p7 lab=rb}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=force}
