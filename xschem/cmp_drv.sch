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
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {4u lifts 0.4 pF of switch gates and wire in under 3 ns; a wider device only adds to the supply step at p2d} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=avss}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=y}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=avdd}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=avss}
