v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {tail of 2 p-units in one device, 10 uA, a fifth of OTA1} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=foldn}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=tail}
T {gm about 60 uS at 5 uA, small Cgs keeps beta} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=foldp}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=foldn}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=ctrl}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=avss}
T {sink of 2 n-units in one device, 10 uA, all on ctrl, which halves the cm offset left by its drain voltage differing from the bias diode} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MS3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=foldp}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=ctrl}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MC1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 20 830 0 1 {name=l35 lab=foldn}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=avss}
T {cascode n-unit at 5 uA, short L for the folding pole} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 420 830 0 1 {name=l39 lab=foldp}
C {lab_pin.sym} 420 800 0 1 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} -20 1000 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 20 1030 0 1 {name=l43 lab=pcn}
C {lab_pin.sym} 20 1000 0 1 {name=l44 lab=avdd}
T {load p-unit, 5 uA per branch} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MP2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 380 1000 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 420 1030 0 1 {name=l47 lab=pcp}
C {lab_pin.sym} 420 1000 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP3 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l49 lab=pcn}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 20 1230 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 20 1200 0 1 {name=l52 lab=avdd}
T {p cascode unit} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MP4 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l53 lab=pcp}
C {lab_pin.sym} 380 1200 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 420 1230 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 420 1200 0 1 {name=l56 lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l57 lab=foldn}
C {lab_pin.sym} 800 30 0 0 {name=l58 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l59 lab=foldp}
C {lab_pin.sym} 900 30 0 0 {name=l60 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l61 lab=tail}
C {lab_pin.sym} 1000 30 0 0 {name=l62 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 800 230 0 0 {name=l64 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l65 lab=vbpc}
C {lab_pin.sym} 900 230 0 0 {name=l66 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 1000 230 0 0 {name=l68 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l69 lab=vbnc}
C {lab_pin.sym} 1100 230 0 0 {name=l70 lab=avss}
T {wire loads} 800 300 0 0 0.2 0.2 {}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=avss}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=inp}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -390 0 0 {name=p7 lab=vbp}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -600 -330 0 0 {name=p9 lab=vbn}
C {iopin.sym} -600 -300 0 0 {name=p10 lab=vbnc}
C {iopin.sym} -600 -270 0 0 {name=p11 lab=ctrl}
