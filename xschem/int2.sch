v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {int2_ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 0 20 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 0 40 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 0 60 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 0 80 0 0 {name=l5 lab=x2p}
C {lab_pin.sym} 0 100 0 0 {name=l6 lab=x2n}
C {lab_pin.sym} 0 120 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 0 140 0 0 {name=l8 lab=vbpc}
C {lab_pin.sym} 0 160 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 0 180 0 0 {name=l10 lab=vbnc}
C {lab_pin.sym} 0 200 0 0 {name=l11 lab=ctrl}
C {int2_sc.sym} 400 0 0 0 {name=xsc}
C {lab_pin.sym} 400 0 0 0 {name=l12 lab=avdd}
C {lab_pin.sym} 400 20 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 400 40 0 0 {name=l14 lab=x1p}
C {lab_pin.sym} 400 60 0 0 {name=l15 lab=x1n}
C {lab_pin.sym} 400 80 0 0 {name=l16 lab=refp}
C {lab_pin.sym} 400 100 0 0 {name=l17 lab=refn}
C {lab_pin.sym} 400 120 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 400 140 0 0 {name=l19 lab=vcmi}
C {lab_pin.sym} 400 160 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 400 180 0 0 {name=l21 lab=p1b}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=p1d}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=p1db}
C {lab_pin.sym} 400 240 0 0 {name=l24 lab=p2}
C {lab_pin.sym} 400 260 0 0 {name=l25 lab=p2b}
C {lab_pin.sym} 400 280 0 0 {name=l26 lab=p2d}
C {lab_pin.sym} 400 300 0 0 {name=l27 lab=p2db}
C {lab_pin.sym} 400 320 0 0 {name=l28 lab=rsti}
C {lab_pin.sym} 400 340 0 0 {name=l29 lab=rstib}
C {lab_pin.sym} 400 360 0 0 {name=l30 lab=fbp}
C {lab_pin.sym} 400 380 0 0 {name=l31 lab=fbpb}
C {lab_pin.sym} 400 400 0 0 {name=l32 lab=fbn}
C {lab_pin.sym} 400 420 0 0 {name=l33 lab=fbnb}
C {lab_pin.sym} 400 440 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 400 460 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 400 480 0 0 {name=l36 lab=x2p}
C {lab_pin.sym} 400 500 0 0 {name=l37 lab=x2n}
C {int2_cmfb.sym} 800 0 0 0 {name=xcmfb}
C {lab_pin.sym} 800 0 0 0 {name=l38 lab=avdd}
C {lab_pin.sym} 800 20 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 800 40 0 0 {name=l40 lab=x2p}
C {lab_pin.sym} 800 60 0 0 {name=l41 lab=x2n}
C {lab_pin.sym} 800 80 0 0 {name=l42 lab=ctrl}
C {lab_pin.sym} 800 100 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 800 120 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 800 140 0 0 {name=l52 lab=p1}
C {lab_pin.sym} 800 160 0 0 {name=l59 lab=p1b}
C {lab_pin.sym} 800 180 0 0 {name=l53 lab=p2}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=p2b}
C {lab_pin.sym} 800 220 0 0 {name=l55 lab=p1d}
C {lab_pin.sym} 800 240 0 0 {name=l56 lab=p1db}
C {lab_pin.sym} 800 260 0 0 {name=l57 lab=p2d}
C {lab_pin.sym} 800 280 0 0 {name=l58 lab=p2db}
T {ota2 folded cascode, 20 uA; wire loads are inside the sub-cells} 0 -80 0 0 0.2 0.2 {}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=avss}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=x1p}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=x1n}
C {ipin.sym} -600 -450 0 0 {name=p5 lab=refp}
C {ipin.sym} -600 -420 0 0 {name=p6 lab=refn}
C {ipin.sym} -600 -390 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=vcmi}
C {ipin.sym} -600 -330 0 0 {name=p9 lab=vbp}
C {ipin.sym} -600 -300 0 0 {name=p10 lab=vbpc}
C {ipin.sym} -600 -270 0 0 {name=p11 lab=vbn}
C {ipin.sym} -600 -240 0 0 {name=p12 lab=vbnc}
C {ipin.sym} -600 -210 0 0 {name=p13 lab=p1}
C {ipin.sym} -600 -180 0 0 {name=p14 lab=p1b}
C {ipin.sym} -600 -150 0 0 {name=p15 lab=p1d}
C {ipin.sym} -600 -120 0 0 {name=p16 lab=p1db}
C {ipin.sym} -600 -90 0 0 {name=p17 lab=p2}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=p2b}
C {ipin.sym} -600 -30 0 0 {name=p19 lab=p2d}
C {ipin.sym} -600 0 0 0 {name=p20 lab=p2db}
C {ipin.sym} -600 30 0 0 {name=p21 lab=rsti}
C {ipin.sym} -600 60 0 0 {name=p22 lab=rstib}
C {ipin.sym} -600 90 0 0 {name=p23 lab=fbp}
C {ipin.sym} -600 120 0 0 {name=p24 lab=fbpb}
C {ipin.sym} -600 150 0 0 {name=p25 lab=fbn}
C {ipin.sym} -600 180 0 0 {name=p26 lab=fbnb}
C {opin.sym} -600 210 0 0 {name=p27 lab=x2p}
C {opin.sym} -600 240 0 0 {name=p28 lab=x2n}
