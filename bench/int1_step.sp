int1_step first integrator settling after a full-scale step, and the phi2 kick

* supply, ground and bias reference
* supply and reference ramp up over 2.2 us, as in the whole-modulator benches: stepped from
* zero, the bias start-up of int1_step stopped at ff_3v6_m40c with "timestep too small" at ibias
vsupply avdd 0 pwl(0 0 2.2u {vdd})
vground avss 0 0
iref 0 ibias pwl(0 0 2.2u 5u)

xbias avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

* the clock starts at 4.5 us, once the bias is up, and rises every microsecond after; reset falls in
* phi1 of the fifth clock. The extracted int1 leaves the bias start-up with its output common mode
* about 0.5 V high, and its CMFB needs four clocks to bring that within a few millivolts
vclk clk_drive 0 pulse(0 {vdd} 4.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 8.7u {vdd} 8.702u 0)
rrst rst_drive rst 1k

xclkgen avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

* breakpoints after every clock edge, as in the whole-modulator benches, offset by 0.5 ns from the
* clock corners: without them the kit's PSP models stop with "timestep too small" at avdd
* where clkgen switches
vgrid grid 0 pwl(0 0 1.5n 1m 3n 0 5n 1m 5.75n 0 6.5n 1m 7.25n 0 8n 1m 8.75n 0 9.5n 1m
+ 12.5n 0 15n 1m 17n 0 17.75n 1m 18.5n 0 19.25n 1m 20n 0 20.75n 1m 21.5n 0 22.25n 1m
+ 23n 0 23.75n 1m 24.5n 0 27.5n 1m 30n 0 33n 1m 36n 0 39n 1m 42n 0 45n 1m 55n 0 70n 1m
+ 500n 0 r=0) td=4.5005u
rgrid grid 0 1k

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
xdut avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ avss avdd p2d p2db x1p x1n int1

* next stage and its wiring
xload avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ avss avdd p2d p2db x2p x2n int2
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f

* breakpoints every 2 ns from the end of the clock-edge grid through the measured phi2, where the
* settling time is read; the rest of the run needs no step limit
vsettle settle 0 pwl(0 0 2n 1m 4n 0 r=0) td=9.0715u
rsettle settle 0 1k

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(avdd) v(xdut.x1.foldp) v(xdut.x1.foldn) v(xdut.x1.tail)
* the operating point of the clocked blocks does not converge, so the run starts from zero with uic
tran 0.5n 9.6u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata int1_step.txt v(x1p) v(x1n) v(p2)

* every measured value starts out of range, because a failed meas keeps the old one
let p_low = -9
let p_final = -9
let n_high = -9
let n_final = -9
let t_p30 = -1
let t_p70 = -1
let t_n30 = -1
let t_n70 = -1
let fold_p = -9
let fold_n = -9
let fold_start = -9

let vout = v(x1p) - v(x1n)
let common = (v(x1p) + v(x1n)) / 2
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

* slew of each side between 30 % and 70 % of its way back from the kick: x1p rises, x1n falls
meas tran p_low min v(x1p) from=t_p2_rise to=t_final
meas tran p_final find v(x1p) at=t_final
meas tran n_high max v(x1n) from=t_p2_rise to=t_final
meas tran n_final find v(x1n) at=t_final
let p30 = p_low + 0.3 * (p_final - p_low)
let p70 = p_low + 0.7 * (p_final - p_low)
let n30 = n_high - 0.3 * (n_high - n_final)
let n70 = n_high - 0.7 * (n_high - n_final)
* the common mode jumps up at the phi2 edge, so each side is timed from its own extreme
let t_p_low = -1
let t_n_high = -1
meas tran t_p_low min_at v(x1p) from=t_p2_rise to=t_final
meas tran t_n_high max_at v(x1n) from=t_p2_rise to=t_final
meas tran t_p30 when v(x1p)=$&p30 rise=1 from=t_p_low
meas tran t_p70 when v(x1p)=$&p70 rise=1 from=t_p_low
meas tran t_n30 when v(x1n)=$&n30 fall=1 from=t_n_high
meas tran t_n70 when v(x1n)=$&n70 fall=1 from=t_n_high
let slew_rise = 1e-6 * 0.4 * (p_final - p_low) / (t_p70 - t_p30)
let slew_fall = 1e-6 * 0.4 * (n_high - n_final) / (t_n70 - t_n30)

* output common mode: its excursion in the kick
meas tran cm_start find common at=t_p2_rise
meas tran cm_max max common from=t_p2_rise to=t_final
meas tran cm_min min common from=t_p2_rise to=t_final
let cm_kick = 1000 * max(cm_max - cm_start, cm_start - cm_min)

* folding nodes before phi2 and their highest point in the kick
meas tran fold_start find v(xdut.x1.foldp) at=t_p2_rise
meas tran fold_p max v(xdut.x1.foldp) from=t_p2_rise to=t_final
meas tran fold_n max v(xdut.x1.foldn) from=t_p2_rise to=t_final
let fold_max = max(fold_p, fold_n)

* headroom of the OTA1 tail through reset and the kick
let tail_vsd = v(avdd) - v(xdut.x1.tail)
let tail_min = -9
meas tran tail_min min tail_vsd from=5.5u to=t_final

* a step far from 0.5 V means the phase or the integrator is wrong
let bad = 0
if abs(step - 0.5) > 0.05
  echo "int1_step: the phi2 step was $&step V, not 0.5 V"
  let bad = bad + 1
end
if (p_low < 0) or (n_high < 0) or (t_p_low < 0) or (t_n_high < 0) or (t_p30 < 0) or (t_p70 <= t_p30) or (t_n30 < 0) or (t_n70 <= t_n30) or (fold_max < 0) or (fold_start < 0) or (tail_min < 0)
  echo "int1_step: a slew or folding-node measurement failed"
  let bad = bad + 1
end
if bad = 0
  echo "settle_ns = $&settle"
  echo "kick_v = $&kick"
  echo "step_v = $&step"
  echo "slew_rise_vus = $&slew_rise"
  echo "slew_fall_vus = $&slew_fall"
  echo "cm_kick_mv = $&cm_kick"
  echo "fold_start_v = $&fold_start"
  echo "fold_max_v = $&fold_max"
  echo "ota1_tail_vsd_min_v = $&tail_min"
end
.endc

.end
