int1_alone drawn first integrator on ideal sources, one full-scale step after reset

* supply and bias, the bias voltages being those of the bias block at each corner
vsupply avdd 0 {vdd}
vground avss 0 0
vvbp vbp 0 {vbp_bias}
vvbpc vbpc 0 {vbpc_bias}
vvbn vbn 0 {vbn_bias}
vvbnc vbnc 0 {vbnc_bias}
vvbcm vbcm 0 {vbcm_bias}
vvcmi vcmi 0 {vcmi_bias}
vvcm vcm 0 1.5

* u = +1 V with v = -1
vinp inp 0 2.0
vinn inn 0 1.0
vrefp refp 0 2.0
vrefn refn 0 1.0

* clock of 1 us with 30 ns non-overlap, delayed phases fall 5 ns after their early phases
vp1 p1 0 pulse(0 {vdd} 10n 2n 2n 468n 1u)
vp1b p1b 0 pulse({vdd} 0 10n 2n 2n 468n 1u)
vp1d p1d 0 pulse(0 {vdd} 10n 2n 2n 473n 1u)
vp1db p1db 0 pulse({vdd} 0 10n 2n 2n 473n 1u)
vp2 p2 0 pulse(0 {vdd} 510n 2n 2n 468n 1u)
vp2b p2b 0 pulse({vdd} 0 510n 2n 2n 468n 1u)
vp2d p2d 0 pulse(0 {vdd} 510n 2n 2n 473n 1u)
vp2db p2db 0 pulse({vdd} 0 510n 2n 2n 473n 1u)

* reset for eight clocks, released in phi1 of the ninth
vrsti rsti 0 pwl(0 {vdd} 8.3u {vdd} 8.302u 0)
vrstib rstib 0 pwl(0 0 8.3u 0 8.302u {vdd})

* feedback held at v = -1: fbn follows p2d, fbp stays off
xdut avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ avss avdd p2d p2db x1p x1n int1

.control
set num_threads=1
save v(x1p) v(x1n)
tran 1n 9.5u

* every measured value starts out of range, because a failed meas keeps the old one
let v_start = -9
let v_final = -9
let cm_final = -9

let vout = v(x1p) - v(x1n)
let common = (v(x1p) + v(x1n)) / 2
meas tran v_start find vout at=8.505u
meas tran v_final find vout at=8.975u
meas tran cm_final find common at=8.975u
let step = v_final - v_start

if (v_start > -9) and (v_final > -9) and (cm_final > 0)
  echo "step_v = $&step"
  echo "cm_v = $&cm_final"
else
  echo "int1_alone: a measurement failed"
end
.endc

.end
