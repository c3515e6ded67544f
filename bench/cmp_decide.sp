cmp_decide comparator decision time and select timing for a 1 mV input of alternating sign

vsupply supply 0 {vdd}
rsupply supply avdd 1
vidd avdd avdd_cmp 0
vground avss 0 0

* bias block on its own supply for the clock generator's ramps
vbsupply bsupply 0 {vdd}
rbsupply bsupply bvdd 1
iref 0 ibias 5u
xbias bvdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 3.2u {vdd} 3.202u 0)
rrst rst_drive rst 1k
xclkgen avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

* breakpoints 20 ns after each clock edge, just before p1 or p2d rises, restart the time
* step short where the decision and the select edges are measured
vmark mark 0 pulse(0 1m 0.52u 1n 1n 499n 1u)
rmark mark 0 1k

* the rest of each phase line: switch gates of int1 and int2 with wiring
xl1 p1 avss cparasitic c=600f
xl2 p1b avss cparasitic c=600f
xl3 p1d avss cparasitic c=600f
xl4 p1db avss cparasitic c=600f
xl5 p2 avss cparasitic c=600f
xl6 p2b avss cparasitic c=600f
xl7 p2d avss cparasitic c=600f
xl8 p2db avss cparasitic c=600f
xl9 rsti avss cparasitic c=200f
xl10 rstib avss cparasitic c=200f

* x2 at zero through reset, then -1 mV, +1 mV, ... changed in each phi2 (clk low)
.param h=0.5m
vx2p x2p_drive 0 pwl(0 1.5 3.2u 1.5 3.202u {1.5-h} 4.2u {1.5-h} 4.202u {1.5+h}
+ 5.2u {1.5+h} 5.202u {1.5-h} 6.2u {1.5-h} 6.202u {1.5+h} 7.2u {1.5+h} 7.202u {1.5-h}
+ 8.2u {1.5-h} 8.202u {1.5+h} 9.2u {1.5+h} 9.202u {1.5-h} 10.2u {1.5-h} 10.202u {1.5+h})
rx2p x2p_drive x2p 1k
vx2n x2n_drive 0 pwl(0 1.5 3.2u 1.5 3.202u {1.5+h} 4.2u {1.5+h} 4.202u {1.5-h}
+ 5.2u {1.5-h} 5.202u {1.5+h} 6.2u {1.5+h} 6.202u {1.5-h} 7.2u {1.5-h} 7.202u {1.5+h}
+ 8.2u {1.5+h} 8.202u {1.5-h} 9.2u {1.5-h} 9.202u {1.5+h} 10.2u {1.5+h} 10.202u {1.5-h})
rx2n x2n_drive x2n 1k

* what int2 hangs on each x2 line: Cc, Cf through the summing node, drains and wire
xsource_p x2p avss cap_cmim w=9.95u l=9.95u
xsource_n x2n avss cap_cmim w=9.95u l=9.95u

xdut avdd_cmp avss x2p x2n p1 p1b p2d p2db rsti rstib fbp fbpb fbn fbnb dout cmp

* dac switch gates of int1 and int2 with their wire, about 0.4 pF a line
xload_fbp fbp avss cparasitic c=400f
xload_fbpb fbpb avss cparasitic c=400f
xload_fbn fbn avss cparasitic c=400f
xload_fbnb fbnb avss cparasitic c=400f
xload_dout dout avss cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
save v(supply) v(p1) v(p2d) v(xdut.v) v(dout) v(fbp) v(fbn) v(fbpb) v(fbnb) i(vidd)
tran 1n 11.6u 0 50n

meas tran vdd find v(supply) at=1u
let vhalf = 0.5 * vdd
let vhigh = 0.9 * vdd
let vlow = 0.1 * vdd
let wrong = 0
let decide_worst = 0
let margin_worst = 1
let on_worst = 0
let off_worst = 1
let failed = 0

* the first three clocks are in reset and must read 1; from the fourth on v toggles
let n = 1
while n < 12
  let t_p1 = -1
  let t_v = -1
  let t_p2d = -1
  meas tran t_p1 when v(p1)=$&vhalf rise=$&n
  if t_p1 < 0
    let failed = failed + 1
    break
  end
  let tend = t_p1 + 460n
  let tsel = t_p1 + 760n
  if n < 4
    let expect = 1
  else
    let expect = n % 2
  end
  meas tran dout_end find v(dout) at=$&tend
  meas tran fbp_mid find v(fbp) at=$&tsel
  meas tran fbn_mid find v(fbn) at=$&tsel
  let correct = 1
  if (dout_end > vhalf) ne expect
    let wrong = wrong + 1
    let correct = 0
  end
  if (fbp_mid > vhalf) ne expect
    let wrong = wrong + 1
    let correct = 0
  end
  if (fbn_mid > vhalf) eq expect
    let wrong = wrong + 1
    let correct = 0
  end

  * a wrong decision has no edge of v to time, and a measure that finds
  * nothing would void the run and with it the count of wrong bits
  if (n > 3) and correct
    if expect
      meas tran t_v when v(xdut.v)=$&vhigh rise=1 td=$&t_p1
    else
      meas tran t_v when v(xdut.v)=$&vlow fall=1 td=$&t_p1
    end
    meas tran t_p2d when v(p2d)=$&vhalf rise=1 td=$&t_p1
    if (t_v < 0) or (t_p2d < 0) or (t_v > t_p2d)
      let failed = failed + 1
    else
      let decide = t_v - t_p1
      let margin = t_p2d - t_v
      if decide > decide_worst
        let decide_worst = decide
      end
      if margin < margin_worst
        let margin_worst = margin
      end
    end

    * the chosen select, on after p2d rises and off before the next p1
    let t_on = -1
    let t_off = -1
    let t_fall = -1
    let t_next = -1
    meas tran t_fall when v(p2d)=$&vhalf fall=1 td=$&t_p1
    if expect
      meas tran t_on when v(fbp)=$&vhigh rise=1 td=$&t_p1
      meas tran t_off when v(fbp)=$&vlow fall=1 td=$&t_p1
    else
      meas tran t_on when v(fbn)=$&vhigh rise=1 td=$&t_p1
      meas tran t_off when v(fbn)=$&vlow fall=1 td=$&t_p1
    end
    meas tran t_next when v(p1)=$&vhalf rise=1 td=$&t_fall
    if (t_on < t_p2d) or (t_off < t_fall) or (t_next < t_off)
      let failed = failed + 1
    else
      if t_on - t_p2d > on_worst
        let on_worst = t_on - t_p2d
      end
      if t_next - t_off < off_worst
        let off_worst = t_next - t_off
      end
    end
  end
  let n = n + 1
end

meas tran supply_avg avg i(vidd) from=3.5u to=11.5u

* 10 to 90 % edges of the dac selects into their load
let edge_worst = 0
foreach line fbp fbn fbpb fbnb
  let t_a = -1
  let t_b = -1
  if ('$line' eq 'fbp') or ('$line' eq 'fbn')
    meas tran t_a when v($line)=$&vlow rise=1 td=3.5u
    meas tran t_b when v($line)=$&vhigh rise=1 td=3.5u
  else
    meas tran t_a when v($line)=$&vhigh fall=1 td=3.5u
    meas tran t_b when v($line)=$&vlow fall=1 td=3.5u
  end
  if (t_a < 0) or (t_b < t_a)
    let failed = failed + 1
  end
  if t_b - t_a > edge_worst
    let edge_worst = t_b - t_a
  end
end

if failed = 0
  let decide_ns = 1e9 * decide_worst
  let margin_ns = 1e9 * margin_worst
  let idd_ua = 1e6 * supply_avg
  let edge_ns = 1e9 * edge_worst
  echo "wrong_bits = $&wrong"
  if wrong = 0
    echo "decide_ns = $&decide_ns"
    echo "margin_ns = $&margin_ns"
    let on_ns = 1e9 * on_worst
    let off_ns = 1e9 * off_worst
    echo "select_on_ns = $&on_ns"
    echo "select_off_ns = $&off_ns"
  else
    echo "cmp_decide: no decision time or margin with wrong decisions"
  end
  echo "select_edge_ns = $&edge_ns"
  echo "cmp_idd_ua = $&idd_ua"
else
  echo "cmp_decide: $&failed decisions not measured"
end
.endc

.end
