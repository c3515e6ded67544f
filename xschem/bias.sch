v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -280 0 0 {name=p5 lab=vbpc}
C {opin.sym} -400 -250 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vbnc}
C {opin.sym} -400 -190 0 0 {name=p8 lab=vcmi}
C {opin.sym} -400 -160 0 0 {name=p9 lab=vbcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {5 uA reference diode, n-unit} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R1 w=0.5u l=7u model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=vbn}
T {20 k isolation, with C1 C2 a 3 MHz filter} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 480 30 0 0 {name=l8 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M3 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=avdd}
T {p-unit diode at 5 uA} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1440 30 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1680 30 0 0 {name=l22 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vbnc}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 260 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l27 lab=vbnc}
C {lab_pin.sym} 220 260 0 0 {name=l28 lab=vbnc}
C {lab_pin.sym} 260 290 0 0 {name=l29 lab=nrep}
C {lab_pin.sym} 260 260 0 0 {name=l30 lab=avss}
T {replica of the n cascode unit} 280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 260 0 0 {name=M6 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l31 lab=nrep}
C {lab_pin.sym} 460 260 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 500 290 0 0 {name=l33 lab=avss}
C {lab_pin.sym} 500 260 0 0 {name=l34 lab=avss}
T {one device of four n-unit lengths sets the unit Vds} 520 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=C5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 720 290 0 0 {name=l36 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=vbpc}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 980 290 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M8 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=prep}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=vbpc}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=avdd}
T {replica of the p cascode unit} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=M9 l=8u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 1420 260 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 1460 290 0 0 {name=l47 lab=prep}
C {lab_pin.sym} 1460 260 0 0 {name=l48 lab=avdd}
T {four p-unit lengths} 1480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l49 lab=vbpc}
C {lab_pin.sym} 1680 290 0 0 {name=l50 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M10 l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} -20 520 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 20 550 0 0 {name=l53 lab=vcmi}
C {lab_pin.sym} 20 520 0 0 {name=l54 lab=avdd}
T {two p-units, 10 uA} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 520 0 0 {name=M11 l=5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l55 lab=vcmi}
C {lab_pin.sym} 220 520 0 0 {name=l56 lab=vcmi}
C {lab_pin.sym} 260 550 0 0 {name=l57 lab=avss}
C {lab_pin.sym} 260 520 0 0 {name=l58 lab=avss}
T {diode, 1.0 to 1.2 V over the corners; 10 uA so that it recovers within a clock from the charge of Cf1 in reset} 280 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 520 0 0 {name=C7 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l59 lab=vcmi}
C {lab_pin.sym} 480 550 0 0 {name=l60 lab=avss}
T {5.6 pF holds vcmi against top-plate charge} 500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=C8 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l61 lab=vcmi}
C {lab_pin.sym} 720 550 0 0 {name=l62 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=C9 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l63 lab=vcmi}
C {lab_pin.sym} 960 550 0 0 {name=l64 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=C10 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l65 lab=vcmi}
C {lab_pin.sym} 1200 550 0 0 {name=l66 lab=avss}
T {int1 CMFB reference: one OTA1 side at a tenth of its width, so that Cr is refreshed to the gate voltage that balances the sinks} -20 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M12 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 20 830 0 0 {name=l69 lab=rtail}
C {lab_pin.sym} 20 800 0 0 {name=l70 lab=avdd}
T {half tail} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1060 0 0 {name=M18 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l71 lab=rtail}
C {lab_pin.sym} -20 1060 0 0 {name=l72 lab=vcmi}
C {lab_pin.sym} 20 1090 0 0 {name=l73 lab=rfold}
C {lab_pin.sym} 20 1060 0 0 {name=l74 lab=rtail}
T {one pair device, so that the tail sees its own Vsd} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=M13 l=4u w=10.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 220 800 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 260 830 0 0 {name=l77 lab=rload}
C {lab_pin.sym} 260 800 0 0 {name=l78 lab=avdd}
T {load} 280 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=M14 l=0.5u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l79 lab=rload}
C {lab_pin.sym} 460 800 0 0 {name=l80 lab=vbpc}
C {lab_pin.sym} 500 830 0 0 {name=l81 lab=vbcm}
C {lab_pin.sym} 500 800 0 0 {name=l82 lab=avdd}
T {load cascode} 520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=M15 l=0.5u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l83 lab=vbcm}
C {lab_pin.sym} 700 800 0 0 {name=l84 lab=vbnc}
C {lab_pin.sym} 740 830 0 0 {name=l85 lab=rfold}
C {lab_pin.sym} 740 800 0 0 {name=l86 lab=avss}
T {cascode} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=M16 l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l87 lab=rfold}
C {lab_pin.sym} 940 800 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 980 830 0 0 {name=l89 lab=avss}
C {lab_pin.sym} 980 800 0 0 {name=l90 lab=avss}
T {vbn sink} 1000 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M17 l=4u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l91 lab=rfold}
C {lab_pin.sym} 1180 800 0 0 {name=l92 lab=vbcm}
C {lab_pin.sym} 1220 830 0 0 {name=l93 lab=avss}
C {lab_pin.sym} 1220 800 0 0 {name=l94 lab=avss}
T {CMFB sink, diode through the cascode} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 800 0 0 {name=C11 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l95 lab=vbcm}
C {lab_pin.sym} 1440 830 0 0 {name=l96 lab=avss}
