clkgen_phases non-overlap, lead, complement skew, edges and supply current of the clock generator

* supplies ramp from discharged capacitors; the bias block has its own source so that
* idd_ua is the clock generator alone
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply avdd 1
vbsupply bsupply 0 pwl(0 0 2u {vdd})
rbsupply bsupply bvdd 1
vground avss 0 0

* bias reference into the pin, and the bias block that feeds vbn
iref 0 ibias pwl(0 0 2u 5u)
xbias bvdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 10.7u {vdd} 10.702u 0)
rrst rst_drive rst 1k

xdut avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

* transmission-gate gates of int1, int2 and cmp with wiring, 0.6 pF a phase line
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

.control
set num_threads=1
save v(supply) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vsupply)
tran 1n 22.5u uic

* one clock well after reset, starting inside phase 2
meas tran vsup find v(supply) at=10u
let mid = vsup / 2
let lo = vsup * 0.1
let hi = vsup * 0.9
let td = 12.2e-6

meas tran t_p1_r when v(p1)=$&mid rise=1 td=td
meas tran t_p1_f when v(p1)=$&mid fall=1 td=td
meas tran t_p1b_r when v(p1b)=$&mid rise=1 td=td
meas tran t_p1b_f when v(p1b)=$&mid fall=1 td=td
meas tran t_p1d_r when v(p1d)=$&mid rise=1 td=td
meas tran t_p1d_f when v(p1d)=$&mid fall=1 td=td
meas tran t_p1db_r when v(p1db)=$&mid rise=1 td=td
meas tran t_p1db_f when v(p1db)=$&mid fall=1 td=td
meas tran t_p2_r when v(p2)=$&mid rise=1 td=td
meas tran t_p2_f when v(p2)=$&mid fall=1 td=td
meas tran t_p2b_r when v(p2b)=$&mid rise=1 td=td
meas tran t_p2b_f when v(p2b)=$&mid fall=1 td=td
meas tran t_p2d_r when v(p2d)=$&mid rise=1 td=td
meas tran t_p2d_f when v(p2d)=$&mid fall=1 td=td
meas tran t_p2db_r when v(p2db)=$&mid rise=1 td=td
meas tran t_p2db_f when v(p2db)=$&mid fall=1 td=td

* 10-90 % edges
let edges = vector(16)
let k = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran tr_$line trig v($line) val=$&lo rise=1 td=td targ v($line) val=$&hi rise=1 td=td
  meas tran tf_$line trig v($line) val=$&hi fall=1 td=td targ v($line) val=$&lo fall=1 td=td
  let edges[k] = tr_$line
  let edges[k + 1] = tf_$line
  let k = k + 2
end

* overlap from the start of the supply ramp: the lower of two lines that must never be
* high together, at its highest
let both12 = (v(p1d) + v(p2) - abs(v(p1d) - v(p2))) / 2
let both21 = (v(p2d) + v(p1) - abs(v(p2d) - v(p1))) / 2
meas tran overlap12 max both12
meas tran overlap21 max both21

meas tran iavg avg i(vsupply) from=12.2u to=22.2u

* p1d falls before p2 rises in the later edge, p2d before p1 in the earlier one
let gap12 = t_p2_r - t_p1d_f
let gap21 = t_p1_r - t_p2d_f
let lead1 = t_p1d_f - t_p1_f
let lead2 = t_p2d_f - t_p2_f
let skew = vector(8)
let skew[0] = abs(t_p1_r - t_p1b_f)
let skew[1] = abs(t_p1_f - t_p1b_r)
let skew[2] = abs(t_p1d_r - t_p1db_f)
let skew[3] = abs(t_p1d_f - t_p1db_r)
let skew[4] = abs(t_p2_r - t_p2b_f)
let skew[5] = abs(t_p2_f - t_p2b_r)
let skew[6] = abs(t_p2d_r - t_p2db_f)
let skew[7] = abs(t_p2d_f - t_p2db_r)

* an edge order other than the expected one leaves a gap outside one clock
if gap12 > 0 and gap21 > 0 and gap12 < 400n and gap21 < 400n and lead1 > 0 and lead2 > 0
  let nonoverlap_min = 1e9 * min(gap12, gap21)
  let nonoverlap_max = 1e9 * max(gap12, gap21)
  let lead_min = 1e9 * min(lead1, lead2)
  let cross_max = 1e9 * vecmax(skew)
  let edge_max = 1e9 * vecmax(edges)
  let idd = -1e6 * iavg
  echo "nonoverlap_min_ns = $&nonoverlap_min"
  echo "nonoverlap_max_ns = $&nonoverlap_max"
  echo "lead_min_ns = $&lead_min"
  echo "cross_max_ns = $&cross_max"
  echo "edge_max_ns = $&edge_max"
  echo "idd_ua = $&idd"
  let overlap = overlap12
  if overlap21 > overlap
    let overlap = overlap21
  end
  echo "overlap_max_v = $&overlap"
else
  echo "clkgen_phases: phase order wrong, gaps $&gap12 $&gap21, leads $&lead1 $&lead2"
end
.endc

.end
