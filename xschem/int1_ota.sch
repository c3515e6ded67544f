v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MT l=2u w=60u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 380 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 420 -570 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 420 -600 0 0 {name=l4 lab=avdd}
T {tail 50 uA, 10 p-units: 1.4 pC a side slews at 25 uA in under 60 ns; fingers as wide as in the vbcm replica} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M1 l=2u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=foldp}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=avdd}
T {pair 25 uA each, 640 um2 for 1/f; its gate load shrinks the phi2 kick. wells on avdd, because a well on the tail discharged through the on side in the kick and emptied its folding node} 240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M2 l=2u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 -270 0 0 {name=l11 lab=foldn}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MSA1 l=8u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=foldp}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=avss}
T {sinks 65 uA a side: 40 n-unit widths at L = 8 um on vbn, about 50 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MSA2 l=8u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l17 lab=foldn}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 820 300 0 0 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MSB1 l=4u w=12u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l21 lab=foldp}
C {lab_pin.sym} 180 500 0 0 {name=l22 lab=cmc}
C {lab_pin.sym} 220 530 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 220 500 0 0 {name=l24 lab=avss}
T {about 15 uA on the CMFB node, short to keep the gate load of the SC CMFB small} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MSB2 l=4u w=12u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l25 lab=foldn}
C {lab_pin.sym} 580 500 0 0 {name=l26 lab=cmc}
C {lab_pin.sym} 620 530 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 620 500 0 0 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MC1 l=0.5u w=32u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 220 30 0 0 {name=l31 lab=foldp}
C {lab_pin.sym} 220 0 0 0 {name=l32 lab=avss}
T {cascodes 40 uA at half the density of the vbnc replica, which lifts the folding nodes by about 50 mV for the sinks} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MC2 l=0.5u w=32u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=foldn}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP3 l=0.5u w=48u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l37 lab=loadp}
C {lab_pin.sym} 980 -300 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 1020 -270 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1020 -300 0 0 {name=l40 lab=avdd}
T {cascodes at the current density of the vbpc replica} 1040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP4 l=0.5u w=48u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l41 lab=loadn}
C {lab_pin.sym} 1380 -300 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1420 -270 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1420 -300 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MP1 l=4u w=104u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 980 -600 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1020 -570 0 0 {name=l47 lab=loadp}
C {lab_pin.sym} 1020 -600 0 0 {name=l48 lab=avdd}
T {loads 40 uA, 0.8 of the tail, so that a cascode branch keeps current when the kick steers the whole tail into its side} 1040 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=MP2 l=4u w=104u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1420 -570 0 0 {name=l51 lab=loadn}
C {lab_pin.sym} 1420 -600 0 0 {name=l52 lab=avdd}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vbnc}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=cmc}
