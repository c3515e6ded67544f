cmp_offset input-referred comparator offset, x2 servoed onto the decision threshold

.option itl4=60

vsupply supply 0 {vdd}
rsupply supply avdd 1
vground avss 0 0

* bias block on its own supply for the clock generator's ramps
vbsupply bsupply 0 {vdd}
rbsupply bsupply bvdd 1
iref 0 ibias 5u
xbias bvdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
rrst rst_drive rst 1k
xclkgen avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

* breakpoints 20 ns after each clock edge, just before p1 or p2d rises, restart the time
* step short where the comparator decides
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

* a bench servo integrates the decisions onto x2: it moves x2 down after a 1 and up
* after a 0, at a rate that falls by ratio in each clock, so that it reaches 120 mV and
* ends toggling about the threshold in steps of about 0.1 mV, with mostly alternating
* decisions as in the loop
.param start=2.6u rate=72m ratio=0.55
ctrack track 0 1p
rtrack track 0 1e12
btrack 0 track i = -1p * rate / 1u * exp(ln(ratio) * (time - start) / 1u)
+ * tanh(10 * (2 * v(dout) / v(avdd) - 1)) * u(time - start)
bx2p x2p_drive 0 v = 1.5 + 0.5 * v(track)
rx2p x2p_drive x2p 1k
bx2n x2n_drive 0 v = 1.5 - 0.5 * v(track)
rx2n x2n_drive x2n 1k

* what int2 hangs on each x2 line: Cc, Cf through the summing node, drains and wire
xsource_p x2p avss cap_cmim w=9.95u l=9.95u
xsource_n x2n avss cap_cmim w=9.95u l=9.95u

xdut avdd avss x2p x2n p1 p1b p2d p2db rsti rstib fbp fbpb fbn fbnb dout cmp

* dac switch gates of int1 and int2 with their wire, about 0.4 pF a line
xload_fbp fbp avss cparasitic c=400f
xload_fbpb fbpb avss cparasitic c=400f
xload_fbn fbn avss cparasitic c=400f
xload_fbnb fbnb avss cparasitic c=400f
xload_dout dout avss cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
save v(avdd) v(p1) v(dout) v(x2p) v(x2n)
tran 1n 14.1u 0 50n
let vhalf = 0.5 * v(avdd)[length(time) - 1]

* the threshold lies between the highest x2 decided 0 and the lowest decided 1 over
* the last 6 clocks
let failed = 0
let high_zero = -1
let low_one = 1
let n = 9
while n < 15
  let t_p1 = -1
  meas tran t_p1 when v(p1)=$&vhalf rise=$&n
  if t_p1 < 0
    let failed = failed + 1
    break
  end
  let t_read = t_p1 + 460n
  meas tran dout_read find v(dout) at=$&t_read
  meas tran x2p_at find v(x2p) at=$&t_p1
  meas tran x2n_at find v(x2n) at=$&t_p1
  let x2_at = x2p_at - x2n_at
  if dout_read > vhalf
    if x2_at < low_one
      let low_one = x2_at
    end
  else
    if x2_at > high_zero
      let high_zero = x2_at
    end
  end
  let n = n + 1
end

if (failed = 0) and (high_zero > -1) and (low_one < 1) and (high_zero < low_one)
  let offset_mv = 500 * (high_zero + low_one)
  let bracket_mv = 1e3 * (low_one - high_zero)
  echo "offset_mv = $&offset_mv"
  echo "bracket_mv = $&bracket_mv"
else
  echo "cmp_offset: no threshold between the decisions of the last 6 clocks"
end
.endc

.end
