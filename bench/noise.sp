noise in-band input-referred noise of the first integrator, 10 Hz to 1.95 kHz

* vn_uvrms is an estimate from .noise with the switches held in each phase, because ngspice has no periodic noise analysis and its devices are silent in transient

vsupply supply 0 {vdd}
rsupply supply avdd 1
vground avss 0 0

iref 0 ibias 5u
xbias avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

* signal, references and common mode through 1 kOhm
vinp inp_drive 0 dc 1.5 ac 0
rinp inp_drive inp 1k
vinn inn_drive 0 dc 1.5 ac 0
rinn inn_drive inn 1k
vrefp refp_drive 0 dc 2.0 ac 0
rrefp refp_drive refp 1k
vrefn refn_drive 0 dc 1.0 ac 0
rrefn refn_drive refn 1k
vvcm vcm_drive 0 1.5
rvcm vcm_drive vcm 1k

* switch state: phi1 = 1 holds p1 and p1d, phi2 = 1 holds p2 and p2d with v = 1, inreset = 1 holds rsti
.param phi1=1 phi2=0 inreset=0
vp1 p1_drive 0 {vdd*phi1}
rp1 p1_drive p1 1k
vp1b p1b_drive 0 {vdd*(1-phi1)}
rp1b p1b_drive p1b 1k
vp1d p1d_drive 0 {vdd*phi1}
rp1d p1d_drive p1d 1k
vp1db p1db_drive 0 {vdd*(1-phi1)}
rp1db p1db_drive p1db 1k
vp2 p2_drive 0 {vdd*phi2}
rp2 p2_drive p2 1k
vp2b p2b_drive 0 {vdd*(1-phi2)}
rp2b p2b_drive p2b 1k
vp2d p2d_drive 0 {vdd*phi2}
rp2d p2d_drive p2d 1k
vp2db p2db_drive 0 {vdd*(1-phi2)}
rp2db p2db_drive p2db 1k
vfbp fbp_drive 0 {vdd*phi2}
rfbp fbp_drive fbp 1k
vfbpb fbpb_drive 0 {vdd*(1-phi2)}
rfbpb fbpb_drive fbpb 1k
vfbn fbn_drive 0 0
rfbn fbn_drive fbn 1k
vfbnb fbnb_drive 0 {vdd}
rfbnb fbnb_drive fbnb 1k
vrsti rsti_drive 0 {vdd*inreset}
rrsti rsti_drive rsti 1k
vrstib rstib_drive 0 {vdd*(1-inreset)}
rrstib rstib_drive rstib 1k

* the noise row is an estimate on the schematic, and its checks name devices of the schematic
.include build/netlist/int1_schematic.spice
xdut avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x1p x1n int1_schematic

* next stage and its wiring
xload avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x2p x2n int2
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f

* dc aids behind 1e12 H: summing nodes at vcmi with the outputs balanced, CMFB nodes at the level
* that puts the outputs at vcm; bounded, because steep linear servos let the operating point wander
bservo_sump servo_sump 0 v = v(vcmi) + 0.3 * tanh(30 * (v(x1p) - v(x1n)))
lservo_sump servo_sump xdut.sump 1e12
bservo_sumn servo_sumn 0 v = v(vcmi) - 0.3 * tanh(30 * (v(x1p) - v(x1n)))
lservo_sumn servo_sumn xdut.sumn 1e12
bservo_cmc servo_cmc 0 v = v(vbn) + 0.3 * tanh(30 * (0.5 * (v(x1p) + v(x1n)) - v(vcm)))
lservo_cmc servo_cmc xdut.cmc 1e12
bservo_inn2 servo_inn2 0 v = v(vcmi) + 0.3 * tanh(30 * (v(x2p) - v(x2n)))
lservo_inn2 servo_inn2 xload.inn 1e12
bservo_inp2 servo_inp2 0 v = v(vcmi) - 0.3 * tanh(30 * (v(x2p) - v(x2n)))
lservo_inp2 servo_inp2 xload.inp 1e12
bservo_ctrl servo_ctrl 0 v = v(vbn) + 0.3 * tanh(30 * (0.5 * (v(x2p) + v(x2n)) - v(vcm)))
lservo_ctrl servo_ctrl xload.ctrl 1e12

* start newton with the outputs at vcm; from all nodes at zero the operating point can fail with
* reltol=1e-4, although each integrator alone converges
.nodeset v(x1p)=1.5 v(x1n)=1.5 v(x2p)=1.5 v(x2n)=1.5

* probes for .noise: voltage across Cs1 in both phases, summing nodes for flicker
bcs1 cs1_noise 0 v = v(xdut.botp) - v(xdut.topp) - v(xdut.botn) + v(xdut.topn)
bsum sum_noise 0 v = v(xdut.sump) - v(xdut.sumn)

.control
set num_threads=1
let osr = 256
let bad = 0

* every result is made here first, so that it outlives the plot of each analysis
let s1 = 0
let s2 = 0
let white = 0
let part = 0
let ratio = 0
let term_phi1 = 0
let term_phi2 = 0
let term_flicker = 0
let term_rest = 0
let vn = 0

* phi1: the variance sampled on Cs1 is the whole integral, and it is input-referred as it stands.
* the sweep starts at 1 kHz to skip the held-state drift of the floating nodes
noise v(cs1_noise) vinp dec 20 1k 100g 1
let s1 = onoise_total^2
let term_phi1 = 1e6 * sqrt(s1 / osr)
foreach device x3.xm1.nsg13_hv_nmos x3.xm2.nsg13_hv_pmos x4.xm1.nsg13_hv_nmos x4.xm2.nsg13_hv_pmos x9.xm1.nsg13_hv_nmos x9.xm2.nsg13_hv_pmos x10.xm1.nsg13_hv_nmos x10.xm2.nsg13_hv_pmos
  let part = onoise_total_n.xdut.{$device}_idid
  if part <= 0
    echo "noise: $device gives no thermal noise in phi1"
    let bad = bad + 1
  end
end
if (onoise_total_rinp_thermal <= 0) or (onoise_total_r.xdut.xc1.r1_thermal <= 0)
  let bad = bad + 1
end

* phi1 must sample close to 2kT/Cs1; far from it means a device without thermal noise
let kt = 1.380649e-23 * (273.15 + 105)
let expected = 2 * kt / (8 * 150e-15)
let ratio = s1 / expected
if (ratio < 0.85) or (ratio > 1.2)
  echo "noise: phi1 sampled $&ratio of 2kT/Cs1"
  let bad = bad + 1
end

alterparam phi1 = 0
alterparam phi2 = 1
reset

* phi2 thermal: the charge that Cs1 leaves on Cf1 over a clock is Cs1 times the voltage across it at
* the end of phi2, the same transfer as the input, so that voltage is input-referred as it stands.
* below 1 MHz the held OTA integrates the leakage noise of the open gates, so the white level at
* 1 MHz is carried down to zero instead
noise v(cs1_noise) vrefp dec 20 1meg 100g 1
let s2 = onoise_total^2
foreach device x11.xm1.nsg13_hv_nmos x11.xm2.nsg13_hv_pmos x12.xm1.nsg13_hv_nmos x12.xm2.nsg13_hv_pmos x5.xm1.nsg13_hv_nmos x5.xm2.nsg13_hv_pmos x7.xm1.nsg13_hv_nmos x7.xm2.nsg13_hv_pmos x1.xm1.nsg13_hv_pmos x1.xm2.nsg13_hv_pmos
  let part = onoise_total_n.xdut.{$device}_idid
  if part <= 0
    echo "noise: $device gives no thermal noise in phi2"
    let bad = bad + 1
  end
end
if onoise_total_rrefp_thermal <= 0
  let bad = bad + 1
end

* the rhigh of the vbn filter must show thermal noise; the name of its term holds spaces, hence the quotes
let part = "onoise_total_n.xbias.xr1.nr1_body thermal noise"
if part <= 0
  echo "noise: the rhigh of the bias gives no thermal noise"
  let bad = bad + 1
end
setplot previous
let white = onoise_spectrum[0]^2
let s2 = s2 + white * 1e6
let term_phi2 = 1e6 * sqrt(s2 / osr)

* OTA1 flicker in band, at the summing nodes, where slow OTA noise acts on Cs1 as an input offset
noise v(sum_noise) vrefp dec 20 10 1.95k
let term_flicker = 1e6 * onoise_total

* int2, comparator, references and clocks: not simulated here, taken at their 3 uVrms allocation
let term_rest = 3

let vn = sqrt(term_phi1^2 + term_phi2^2 + term_flicker^2 + term_rest^2)
echo "phi1_uvrms = $&term_phi1"
echo "phi2_uvrms = $&term_phi2"
echo "flicker_uvrms = $&term_flicker"
echo "rest_uvrms = $&term_rest"
echo "phi1_ratio = $&ratio"
if bad = 0
  echo "vn_uvrms = $&vn"
else
  echo "noise: $&bad checks failed"
end
.endc

.end
