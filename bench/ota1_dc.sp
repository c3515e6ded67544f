ota1_dc OTA1 gain across the output swing, from an integrator walk with the real switches and CMFB

* supply, ground and bias reference
* supply and reference ramp up over 2.2 us, as in the whole-modulator benches: stepped from
* zero, the bias start-up of int1_step stopped at ff_3v6_m40c with "timestep too small" at ibias
vsupply avdd 0 pwl(0 0 2.2u {vdd})
vground avss 0 0
iref 0 ibias pwl(0 0 2.2u 5u)

xbias avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

* the clock starts at 5.5 us, once the bias is up, and rises every microsecond after; reset falls in
* phi1 of the fourth clock. The common mode of the extracted int1 is still a few tens of millivolts
* high then, and settles in the seven clocks of the walk down, before the gain is read
vclk clk_drive 0 pulse(0 {vdd} 5.5u 2n 2n 498n 1u)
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
+ 500n 0 r=0) td=5.5005u
rgrid grid 0 1k

* u = -1.8 V for 7 clocks walks x1 down to -1.4 V, then u = -0.2 V walks it up to +1.4 V in 14 clocks,
* which puts each output 0.7 V either side of vcm
vinp inp_drive 0 pwl(0 0.6 15.55u 0.6 15.552u 1.4)
rinp inp_drive inp 1k
vinn inn_drive 0 pwl(0 2.4 15.55u 2.4 15.552u 1.6)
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

* next stage and its wiring; int2 is held in reset so that its walk does not rail, and its Cs2a still samples x1
xload avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db avdd avss
+ avss avdd p2d p2db x2p x2n int2
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f

* the operating point of the clocked blocks does not converge, so the run starts from zero with uic

.control
set num_threads=1
save v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(p1) v(p2) v(avdd)
tran 5n 29.6u 0 20n uic

* samples come from a linear 5 ns grid; the interp option gave values of hundreds of
* volts between the sparse time points of the redrawn clkgen
linearize v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(p1) v(p2) v(avdd)

* samples 20 ns before the end of each phi2, on the 5 ns output grid
let vout = v(x1p) - v(x1n)
let vin = v(xdut.sumn) - v(xdut.sump)
let bad = 0
let gmin = 1e9
let gmid = 0
let midbest = 1e9
let k = 0
while k < 21
  let index = floor((9.5e-6 + k * 1e-6 - 20e-9) / 5e-9 + 0.5)
  let half = v(avdd)[index] / 2
  let p2level = v(p2)[index]
  let p1level = v(p1)[index]
  if p2level < half
    let bad = bad + 1
  end
  if p1level > half
    let bad = bad + 1
  end
  let vo = vout[index]
  let vi = vin[index]

* walk up from sample 6 (x1 near -1.4 V) to sample 20 (near +1.4 V)
  if k = 6
    let walk_lo = vo
    if vo > -1.3
      let bad = bad + 1
    end
  end
  if k > 6
    let dvo = vo - vo_last
    let dvi = vi - vi_last
    let mid = (vo + vo_last) / 2
    if dvo * dvi <= 0
      let bad = bad + 1
    else
      let gain = 20 * log10(dvo / dvi)
      if abs(mid) <= 1.3
        if gain < gmin
          let gmin = gain
        end
      end
      if abs(mid) < midbest
        let midbest = abs(mid)
        let gmid = gain
      end
    end
  end
  if k = 20
    let walk_hi = vo
    if vo < 1.3
      let bad = bad + 1
    end
  end
  let vo_last = vo
  let vi_last = vi
  let k = k + 1
end

if bad = 0
  echo "gain_min_db = $&gmin"
  echo "gain_mid_db = $&gmid"
  echo "walk_lo_v = $&walk_lo"
  echo "walk_hi_v = $&walk_hi"
else
  echo "ota1_dc: $&bad samples failed their checks"
end
.endc

.end
