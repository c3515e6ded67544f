offset input-referred offset of the first integrator with mismatch, from the drift of x1

* supply and reference ramp up over 2.2 us, as in the whole-modulator benches: stepped from
* zero, the bias start-up of int1_step stopped at ff_3v6_m40c with "timestep too small" at ibias
vsupply avdd 0 pwl(0 0 2.2u {vdd})
vground avss 0 0
iref 0 ibias pwl(0 0 2.2u 5u)

xbias avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

* the clock starts at 3.5 us, once the bias is up, and rises every microsecond after; reset falls in phi1
* of the fourth clock. Clock edges set the cost of this bench, so the bias starts up without them
vclk clk_drive 0 pulse(0 {vdd} 3.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 6.7u {vdd} 6.702u 0)
rrst rst_drive rst 1k

xclkgen avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

* breakpoints after every clock edge, as in the whole-modulator benches, offset by 0.5 ns from the
* clock corners: without them the kit's PSP models stop with "timestep too small" at avdd
* where clkgen switches
vgrid grid 0 pwl(0 0 1.5n 1m 3n 0 5n 1m 5.75n 0 6.5n 1m 7.25n 0 8n 1m 8.75n 0 9.5n 1m
+ 12.5n 0 15n 1m 17n 0 17.75n 1m 18.5n 0 19.25n 1m 20n 0 20.75n 1m 21.5n 0 22.25n 1m
+ 23n 0 23.75n 1m 24.5n 0 27.5n 1m 30n 0 33n 1m 36n 0 39n 1m 42n 0 45n 1m 55n 0 70n 1m
+ 500n 0 r=0) td=3.5005u
rgrid grid 0 1k

* input shorted to vcm at the pins
vinp inp_drive 0 1.5
rinp inp_drive inp 1k
vinn inn_drive 0 1.5
rinn inn_drive inn 1k
vrefp refp_drive 0 2.0
rrefp refp_drive refp 1k
vrefn refn_drive 0 1.0
rrefn refn_drive refn 1k
vvcm vcm_drive 0 1.5
rvcm vcm_drive vcm 1k

* the decision is +1 through reset and the first clock after it, as the comparator forces it, and
* alternates after that, so the references cancel over each pair of clocks and x1 drifts by a1 times
* the offset per clock. The selects are p2d gated by it, with the complements from the supply
vdecision decision 0 pwl(0 1 7.7u 1 7.702u 0 8.7u 0 8.702u 1 9.7u 1 9.702u 0)
bfbp fbp_drive 0 v = v(p2d) * v(decision)
bfbpb fbpb_drive 0 v = v(avdd) - v(p2d) * v(decision)
bfbn fbn_drive 0 v = v(p2d) * (1 - v(decision))
bfbnb fbnb_drive 0 v = v(avdd) - v(p2d) * (1 - v(decision))
rfbp fbp_drive fbp 1k
rfbpb fbpb_drive fbpb 1k
rfbn fbn_drive fbn 1k
rfbnb fbnb_drive fbnb 1k
xwire_fbp fbp avss cparasitic c=30f
xwire_fbpb fbpb avss cparasitic c=30f
xwire_fbn fbn avss cparasitic c=30f
xwire_fbnb fbnb avss cparasitic c=30f

* the row is defined on a schematic mismatch run, so int1 is its schematic here
.include build/netlist/int1_schematic.spice
xdut avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x1p x1n int1_schematic

* next stage and its wiring
xload avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb int2_x2p int2_x2n int2
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f

.control
set num_threads=1
save v(x1p) v(x1n) v(avdd) v(vcmi) v(vbcm) v(vcm)

* the operating point of the clocked blocks does not converge, so the run starts from zero with uic
tran 5n 9.05u 0 20n uic

* x1 at the end of each phi1, from the first after reset to two clocks later
let t_first = 6.97e-6
let vout = v(x1p) - v(x1n)
let common = (v(x1p) + v(x1n)) / 2
let clocks = 2
let a1 = 8 / 32
let bad = 0
let x1_start = 0
let x1_end = 0
let step_min = 1
let step_max = 0
let x1_last = 0
let k = 0
while k <= clocks
  let t_sample = t_first + k * 1e-6
  meas tran x1_k find vout at=$&t_sample
  if k = 0
    let x1_start = x1_k
  else
    let step = abs(x1_k - x1_last)
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let x1_last = x1_k
  let k = k + 1
end
let x1_end = x1_last

* every clock must step x1 by about a1 x 1 V, in alternating directions
if (step_min < 0.2) or (step_max > 0.3)
  echo "offset: x1 steps of $&step_min to $&step_max V, not alternating near 0.25 V"
  let bad = bad + 1
end

* bias settled before the first sample. The output common mode may still move by a few millivolts in
* the tail of its start-up; a move of that size reaches x1 only through mismatch, far below the offsets
* measured here
let t_end = t_first + clocks * 1e-6
meas tran vcmi_start find v(vcmi) at=$&t_first
meas tran vcmi_end find v(vcmi) at=$&t_end
meas tran vbcm_start find v(vbcm) at=$&t_first
meas tran vbcm_end find v(vbcm) at=$&t_end
meas tran cm_start find common at=$&t_first
meas tran cm_end find common at=$&t_end
let settle_mv = 1000 * max(abs(vcmi_end - vcmi_start), abs(vbcm_end - vbcm_start))
let cm_move_mv = 1000 * abs(cm_end - cm_start)
if (settle_mv > 5) or (cm_move_mv > 10)
  echo "offset: bias moved by $&settle_mv mV, output common mode by $&cm_move_mv mV during the measurement"
  let bad = bad + 1
end

let vos = 1e3 * (x1_end - x1_start) / (clocks * a1)
let x1_end_mv = 1e3 * (x1_end - x1_start)
if bad = 0
  echo "vos_mv = $&vos"
  echo "drift_mv = $&x1_end_mv"
  echo "step_min_v = $&step_min"
  echo "step_max_v = $&step_max"
  echo "settle_mv = $&settle_mv"
  echo "cm_move_mv = $&cm_move_mv"
end
.endc

.end
