v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cmp_nor2.sym} 0 0 0 0 {name=xclk}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=p1b}
C {lab_pin.sym} 0 20 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 0 40 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 0 60 0 0 {name=l4 lab=avdd}
C {lab_pin.sym} 0 80 0 0 {name=l5 lab=avss}
T {clock held low in reset, so no decision is made on the shorted x2} 0 -60 0 0 0.2 0.2 {}
C {cmp_nor2.sym} -300 0 0 0 {name=xrelease}
C {lab_pin.sym} -300 0 0 0 {name=l101 lab=p2db}
C {lab_pin.sym} -300 20 0 0 {name=l102 lab=rsti}
C {lab_pin.sym} -300 40 0 0 {name=l103 lab=release}
C {lab_pin.sym} -300 60 0 0 {name=l104 lab=avdd}
C {lab_pin.sym} -300 80 0 0 {name=l105 lab=avss}
C {cmp_nor2.sym} -300 200 0 0 {name=xhold}
C {lab_pin.sym} -300 200 0 0 {name=l106 lab=release}
C {lab_pin.sym} -300 220 0 0 {name=l107 lab=holdb}
C {lab_pin.sym} -300 240 0 0 {name=l108 lab=hold}
C {lab_pin.sym} -300 260 0 0 {name=l109 lab=avdd}
C {lab_pin.sym} -300 280 0 0 {name=l110 lab=avss}
C {cmp_nor2.sym} -300 400 0 0 {name=xholdb}
C {lab_pin.sym} -300 400 0 0 {name=l111 lab=rsti}
C {lab_pin.sym} -300 420 0 0 {name=l112 lab=hold}
C {lab_pin.sym} -300 440 0 0 {name=l113 lab=holdb}
C {lab_pin.sym} -300 460 0 0 {name=l114 lab=avdd}
C {lab_pin.sym} -300 480 0 0 {name=l115 lab=avss}
T {reset hold: the decision stays forced to 1 until p2d rises after rsti falls,
so a reset released in phi1 starts no evaluation of x2 still at zero} -300 -60 0 0 0.2 0.2 {}
C {cmp_sa.sym} 300 0 0 0 {name=xsa}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=avdd}
C {lab_pin.sym} 300 20 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 300 40 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 300 60 0 0 {name=l9 lab=x2p}
C {lab_pin.sym} 300 80 0 0 {name=l10 lab=x2n}
C {lab_pin.sym} 300 100 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 300 120 0 0 {name=l12 lab=rb}
C {cmp_skew.sym} 300 300 0 0 {name=xsb1}
C {lab_pin.sym} 300 300 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 300 320 0 0 {name=l14 lab=sbi}
C {lab_pin.sym} 300 340 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 300 360 0 0 {name=l16 lab=avss}
C {cmp_inv.sym} 300 450 0 0 {name=xsb2}
C {lab_pin.sym} 300 450 0 0 {name=l17 lab=sbi}
C {lab_pin.sym} 300 470 0 0 {name=l18 lab=sbd}
C {lab_pin.sym} 300 490 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 300 510 0 0 {name=l20 lab=avss}
C {cmp_skew.sym} 450 300 0 0 {name=xrb1}
C {lab_pin.sym} 450 300 0 0 {name=l21 lab=rb}
C {lab_pin.sym} 450 320 0 0 {name=l22 lab=rbi}
C {lab_pin.sym} 450 340 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 450 360 0 0 {name=l24 lab=avss}
C {cmp_inv.sym} 450 450 0 0 {name=xrb2}
C {lab_pin.sym} 450 450 0 0 {name=l25 lab=rbi}
C {lab_pin.sym} 450 470 0 0 {name=l26 lab=rbd}
C {lab_pin.sym} 450 490 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 450 510 0 0 {name=l28 lab=avss}
T {buffers give sb and rb equal loads whatever v holds, else the latch state skews the decision} 300 550 0 0 0.2 0.2 {}
C {cmp_nand3.sym} 600 0 0 0 {name=xq}
C {lab_pin.sym} 600 0 0 0 {name=l29 lab=sbd}
C {lab_pin.sym} 600 20 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 600 40 0 0 {name=l31 lab=holdb}
C {lab_pin.sym} 600 60 0 0 {name=l32 lab=v}
C {lab_pin.sym} 600 80 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 600 100 0 0 {name=l34 lab=avss}
C {cmp_nand3.sym} 600 200 0 0 {name=xqb}
C {lab_pin.sym} 600 200 0 0 {name=l35 lab=rbd}
C {lab_pin.sym} 600 220 0 0 {name=l36 lab=v}
C {lab_pin.sym} 600 240 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 600 260 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 600 280 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 600 300 0 0 {name=l40 lab=avss}
T {sr latch, v forced to 1 by rstib} 600 -60 0 0 0.2 0.2 {}
C {cmp_nand2.sym} 900 0 0 0 {name=xselp}
C {lab_pin.sym} 900 0 0 0 {name=l41 lab=p2d}
C {lab_pin.sym} 900 20 0 0 {name=l42 lab=v}
C {lab_pin.sym} 900 40 0 0 {name=l43 lab=selp}
C {lab_pin.sym} 900 60 0 0 {name=l44 lab=avdd}
C {lab_pin.sym} 900 80 0 0 {name=l45 lab=avss}
C {cmp_drv.sym} 1200 0 0 0 {name=xfbp}
C {lab_pin.sym} 1200 0 0 0 {name=l46 lab=selp}
C {lab_pin.sym} 1200 20 0 0 {name=l47 lab=fbp}
C {lab_pin.sym} 1200 40 0 0 {name=l48 lab=avdd}
C {lab_pin.sym} 1200 60 0 0 {name=l49 lab=avss}
C {cmp_inv.sym} 1200 200 0 0 {name=xselpi}
C {lab_pin.sym} 1200 200 0 0 {name=l50 lab=selp}
C {lab_pin.sym} 1200 220 0 0 {name=l51 lab=selpi}
C {lab_pin.sym} 1200 240 0 0 {name=l52 lab=avdd}
C {lab_pin.sym} 1200 260 0 0 {name=l53 lab=avss}
C {cmp_drv.sym} 1500 0 0 0 {name=xfbpb}
C {lab_pin.sym} 1500 0 0 0 {name=l54 lab=selpi}
C {lab_pin.sym} 1500 20 0 0 {name=l55 lab=fbpb}
C {lab_pin.sym} 1500 40 0 0 {name=l56 lab=avdd}
C {lab_pin.sym} 1500 60 0 0 {name=l57 lab=avss}
C {cmp_nand2.sym} 900 400 0 0 {name=xseln}
C {lab_pin.sym} 900 400 0 0 {name=l58 lab=p2d}
C {lab_pin.sym} 900 420 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 900 440 0 0 {name=l60 lab=seln}
C {lab_pin.sym} 900 460 0 0 {name=l61 lab=avdd}
C {lab_pin.sym} 900 480 0 0 {name=l62 lab=avss}
C {cmp_drv.sym} 1200 400 0 0 {name=xfbn}
C {lab_pin.sym} 1200 400 0 0 {name=l63 lab=seln}
C {lab_pin.sym} 1200 420 0 0 {name=l64 lab=fbn}
C {lab_pin.sym} 1200 440 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 1200 460 0 0 {name=l66 lab=avss}
C {cmp_inv.sym} 1200 600 0 0 {name=xselni}
C {lab_pin.sym} 1200 600 0 0 {name=l67 lab=seln}
C {lab_pin.sym} 1200 620 0 0 {name=l68 lab=selni}
C {lab_pin.sym} 1200 640 0 0 {name=l69 lab=avdd}
C {lab_pin.sym} 1200 660 0 0 {name=l70 lab=avss}
C {cmp_drv.sym} 1500 400 0 0 {name=xfbnb}
C {lab_pin.sym} 1500 400 0 0 {name=l71 lab=selni}
C {lab_pin.sym} 1500 420 0 0 {name=l72 lab=fbnb}
C {lab_pin.sym} 1500 440 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 1500 460 0 0 {name=l74 lab=avss}
C {cmp_inv.sym} 900 800 0 0 {name=xout}
C {lab_pin.sym} 900 800 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 900 820 0 0 {name=l76 lab=dout}
C {lab_pin.sym} 900 840 0 0 {name=l77 lab=avdd}
C {lab_pin.sym} 900 860 0 0 {name=l78 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l79 lab=clk}
C {lab_pin.sym} 0 1230 0 0 {name=l80 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 100 1230 0 0 {name=l82 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l83 lab=rb}
C {lab_pin.sym} 200 1230 0 0 {name=l84 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l85 lab=v}
C {lab_pin.sym} 300 1230 0 0 {name=l86 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l87 lab=vb}
C {lab_pin.sym} 400 1230 0 0 {name=l88 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l89 lab=p1}
C {lab_pin.sym} 500 1230 0 0 {name=l90 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l91 lab=p1b}
C {lab_pin.sym} 600 1230 0 0 {name=l92 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l93 lab=p2d}
C {lab_pin.sym} 700 1230 0 0 {name=l94 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l95 lab=p2db}
C {lab_pin.sym} 800 1230 0 0 {name=l96 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l97 lab=rsti}
C {lab_pin.sym} 900 1230 0 0 {name=l98 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l99 lab=rstib}
C {lab_pin.sym} 1000 1230 0 0 {name=l100 lab=avss}
T {wire loads; p1 and p2db only carry their wire} 0 1280 0 0 0.2 0.2 {}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=avss}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=x2p}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=x2n}
C {ipin.sym} -600 -450 0 0 {name=p5 lab=p1}
C {ipin.sym} -600 -420 0 0 {name=p6 lab=p1b}
C {ipin.sym} -600 -390 0 0 {name=p7 lab=p2d}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=p2db}
C {ipin.sym} -600 -330 0 0 {name=p9 lab=rsti}
C {ipin.sym} -600 -300 0 0 {name=p10 lab=rstib}
C {opin.sym} -600 -270 0 0 {name=p11 lab=fbp}
C {opin.sym} -600 -240 0 0 {name=p12 lab=fbpb}
C {opin.sym} -600 -210 0 0 {name=p13 lab=fbn}
C {opin.sym} -600 -180 0 0 {name=p14 lab=fbnb}
C {opin.sym} -600 -150 0 0 {name=p15 lab=dout}
