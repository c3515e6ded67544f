int1_step first integrator settling after a full-scale step, and the phi2 kick

* supply, ground and bias reference
vsupply supply 0 {vdd}
rsupply supply avdd 1
vground avss 0 0
iref 0 ibias 5u

xbias avdd avss ibias vbp vbpc vbn vbnc vcmi bias

* clock rises at 0.5 us and every microsecond after; reset falls in phi1 of the ninth clock
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 8.7u {vdd} 8.702u 0)
rrst rst_drive rst 1k

xclkgen avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

* u = +1 V with v = -1: the phi2 from 9 us steps x1 by 0.5 V differential
vinp inp_drive 0 2.0
rinp inp_drive inp 1k
vinn inn_drive 0 1.0
rinn inn_drive inn 1k
vrefp refp_drive 0 2.0
rrefp refp_drive refp 1k
vrefn refn_drive 0 1.0
rrefn refn_drive refn 1k
vvcm vcm_drive 0 1.5
rvcm vcm_drive vcm 1k

* feedback held at v = -1: fbn follows p2d, fbp stays off
xdut avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ avss avdd p2d p2db x1p x1n int1

* next stage and its wiring
xload avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ avss avdd p2d p2db x2p x2n int2
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(avdd)
* the operating point of the clocked blocks does not converge, so the run starts from zero with uic
tran 0.5n 9.6u 0 2n uic

let vout = v(x1p) - v(x1n)
let half = v(avdd)[length(time) - 1] / 2
meas tran t_p2_rise when v(p2)=$&half rise=1 from=8.9u
meas tran t_p2_fall when v(p2)=$&half fall=1 from=9.1u
let t_final = t_p2_fall - 20n
meas tran v_start find vout at=t_p2_rise
meas tran v_final find vout at=t_final
meas tran v_low min vout from=t_p2_rise to=t_final

* last exit from the 0.01 % band before the end of phi2
let band = abs(vout - v_final) - 50e-6
meas tran t_settled when band=0 cross=last from=t_p2_rise to=t_final
let settle = (t_settled - t_p2_rise) * 1e9
let kick = v_start - v_low
let step = v_final - v_start

* a step far from 0.5 V means the phase or the integrator is wrong
if abs(step - 0.5) < 0.05
  echo "settle_ns = $&settle"
  echo "kick_v = $&kick"
  echo "step_v = $&step"
else
  echo "int1_step: the phi2 step was $&step V, not 0.5 V"
end
.endc

.end
