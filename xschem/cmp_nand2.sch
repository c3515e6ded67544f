v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=y}
T {a lifts the 0.4 pF select line in under 3 ns when the phase falls; 16u stepped the supply by 3.6 mA} 90 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=y}
T {only holds y while a is high, b is steady then} 490 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=y}
T {series pair as strong as the 6u of the select drivers} 90 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M4 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=mid}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=b}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=avss}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=b}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=y}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=avdd}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=avss}
