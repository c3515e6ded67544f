v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cmp_sa.sym} 300 0 0 0 {name=xsa}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=avdd}
C {lab_pin.sym} 300 20 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 300 40 0 0 {name=l8 lab=p1}
C {lab_pin.sym} 300 60 0 0 {name=l9 lab=x2p}
C {lab_pin.sym} 300 80 0 0 {name=l10 lab=x2n}
C {lab_pin.sym} 300 100 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 300 120 0 0 {name=l12 lab=rb}
C {lab_pin.sym} 300 140 0 0 {name=l1 lab=rsti}
T {reset forces the decision to 1 in every phi1, and the latched strongarm holds it
to the end of the phi1 in which rsti falls, so x2 is first evaluated after a phi2;
rst must fall while clk is high, since a fall in phi2 lets p1 evaluate int2's reset residue} 300 -60 0 0 0.2 0.2 {}
C {cmp_skew.sym} 300 300 0 0 {name=xsb1}
C {lab_pin.sym} 300 300 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 300 320 0 0 {name=l14 lab=s}
C {lab_pin.sym} 300 340 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 300 360 0 0 {name=l16 lab=avss}
C {cmp_skew.sym} 450 300 0 0 {name=xrb1}
C {lab_pin.sym} 450 300 0 0 {name=l21 lab=rb}
C {lab_pin.sym} 450 320 0 0 {name=l22 lab=r}
C {lab_pin.sym} 450 340 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 450 360 0 0 {name=l24 lab=avss}
T {equal buffers: sb and rb see the same load whatever the latch holds, else its
state skews the next decision} 300 550 0 0 0.2 0.2 {}
C {cmp_latch.sym} 600 0 0 0 {name=xq}
C {lab_pin.sym} 600 0 0 0 {name=l29 lab=s}
C {lab_pin.sym} 600 20 0 0 {name=l30 lab=r}
C {lab_pin.sym} 600 40 0 0 {name=l31 lab=rsti}
C {lab_pin.sym} 600 60 0 0 {name=l32 lab=v}
C {lab_pin.sym} 600 80 0 0 {name=l33 lab=vb}
C {lab_pin.sym} 600 100 0 0 {name=l34 lab=avdd}
C {lab_pin.sym} 600 120 0 0 {name=l35 lab=avss}
C {cmp_nand2.sym} 900 0 0 0 {name=xselp}
C {lab_pin.sym} 900 0 0 0 {name=l41 lab=p2d}
C {lab_pin.sym} 900 20 0 0 {name=l42 lab=v}
C {lab_pin.sym} 900 40 0 0 {name=l43 lab=fbpb}
C {lab_pin.sym} 900 60 0 0 {name=l44 lab=avdd}
C {lab_pin.sym} 900 80 0 0 {name=l45 lab=avss}
C {cmp_drv.sym} 1200 0 0 0 {name=xfbp}
C {lab_pin.sym} 1200 0 0 0 {name=l46 lab=fbpb}
C {lab_pin.sym} 1200 20 0 0 {name=l47 lab=fbp}
C {lab_pin.sym} 1200 40 0 0 {name=l48 lab=avdd}
C {lab_pin.sym} 1200 60 0 0 {name=l49 lab=avss}
C {cmp_nand2.sym} 900 400 0 0 {name=xseln}
C {lab_pin.sym} 900 400 0 0 {name=l58 lab=p2d}
C {lab_pin.sym} 900 420 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 900 440 0 0 {name=l60 lab=fbnb}
C {lab_pin.sym} 900 460 0 0 {name=l61 lab=avdd}
C {lab_pin.sym} 900 480 0 0 {name=l62 lab=avss}
C {cmp_drv.sym} 1200 400 0 0 {name=xfbn}
C {lab_pin.sym} 1200 400 0 0 {name=l63 lab=fbnb}
C {lab_pin.sym} 1200 420 0 0 {name=l64 lab=fbn}
C {lab_pin.sym} 1200 440 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 1200 460 0 0 {name=l66 lab=avss}
T {the select gates drive fbpb and fbnb themselves, and one driver each makes fbp and fbn} 900 -60 0 0 0.2 0.2 {}
C {cmp_inv.sym} 900 800 0 0 {name=xout}
C {lab_pin.sym} 900 800 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 900 820 0 0 {name=l76 lab=dout}
C {lab_pin.sym} 900 840 0 0 {name=l77 lab=avdd}
C {lab_pin.sym} 900 860 0 0 {name=l78 lab=avss}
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
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l89 lab=p1}
C {lab_pin.sym} 500 1230 0 0 {name=l90 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l93 lab=p2d}
C {lab_pin.sym} 700 1230 0 0 {name=l94 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l97 lab=rsti}
C {lab_pin.sym} 900 1230 0 0 {name=l98 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l99 lab=s}
C {lab_pin.sym} 1000 1230 0 0 {name=l100 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l101 lab=r}
C {lab_pin.sym} 1100 1230 0 0 {name=l102 lab=avss}
T {wire loads; p1 runs to the strongarm clock, and p1b, p2db and rstib end at the cell edge} 0 1280 0 0 0.2 0.2 {}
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
