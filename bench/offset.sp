offset input-referred offset of the first integrator with mismatch, from the drift of x1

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

* the comparator makes the DAC selects from a decision that alternates every clock, so the
* references cancel over each pair of clocks and x1 drifts by a1 times the offset per clock
.param h=50m
vx2p x2p_drive 0 pwl(0 1.5 8.2u 1.5 8.202u {1.5+h} 9.2u {1.5+h} 9.202u {1.5-h} 10.2u {1.5-h} 10.202u {1.5+h}
+ 11.2u {1.5+h} 11.202u {1.5-h} 12.2u {1.5-h} 12.202u {1.5+h} 13.2u {1.5+h} 13.202u {1.5-h} 14.2u {1.5-h}
+ 14.202u {1.5+h} 15.2u {1.5+h} 15.202u {1.5-h} 16.2u {1.5-h} 16.202u {1.5+h} 17.2u {1.5+h} 17.202u {1.5-h}
+ 18.2u {1.5-h})
rx2p x2p_drive x2p 1k
vx2n x2n_drive 0 pwl(0 1.5 8.2u 1.5 8.202u {1.5-h} 9.2u {1.5-h} 9.202u {1.5+h} 10.2u {1.5+h} 10.202u {1.5-h}
+ 11.2u {1.5-h} 11.202u {1.5+h} 12.2u {1.5+h} 12.202u {1.5-h} 13.2u {1.5-h} 13.202u {1.5+h} 14.2u {1.5+h}
+ 14.202u {1.5-h} 15.2u {1.5-h} 15.202u {1.5+h} 16.2u {1.5+h} 16.202u {1.5-h} 17.2u {1.5-h} 17.202u {1.5+h}
+ 18.2u {1.5+h})
rx2n x2n_drive x2n 1k
xsource_p x2p avss cap_cmim w=9.95u l=9.95u
xsource_n x2n avss cap_cmim w=9.95u l=9.95u
xcmp avdd avss x2p x2n p1 p1b p2d p2db rsti rstib fbp fbpb fbn fbnb dout cmp
xload_dout dout avss cap_cmim w=5.77u l=5.77u

xdut avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x1p x1n int1

* next stage and its wiring
xload avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb int2_x2p int2_x2n int2
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f

.control
set num_threads=1
save v(x1p) v(x1n) v(avdd)

* the operating point of the clocked blocks does not converge, so the run starts from zero with uic
tran 5n 17.05u 0 20n uic

* x1 at the end of each phi1, from the first after reset to eight clocks later
let vout = v(x1p) - v(x1n)
let clocks = 8
let a1 = 8 / 32
let bad = 0
let x1_start = 0
let x1_end = 0
let step_min = 1
let step_max = 0
let x1_last = 0
let k = 0
while k <= clocks
  let t_sample = 8.97e-6 + k * 1e-6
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
  let bad = bad + 1
end
let vos = 1e3 * (x1_end - x1_start) / (clocks * a1)
let x1_end_mv = 1e3 * (x1_end - x1_start)
if bad = 0
  echo "vos_mv = $&vos"
  echo "drift_mv = $&x1_end_mv"
  echo "step_min_v = $&step_min"
  echo "step_max_v = $&step_max"
else
  echo "offset: x1 steps of $&step_min to $&step_max V, not alternating near 0.25 V"
end
.endc

.end
