ota2_loop OTA2 loop gain with the switches held in phi1, in phi2 and in reset

vsupply supply 0 {vdd}
rsupply supply avdd 1
vground avss 0 0

iref avdd ibias 5u
xbias avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

vrefp refp_drive 0 2.0
rrefp refp_drive refp 1k
vrefn refn_drive 0 1.0
rrefn refn_drive refn 1k
vvcm vcm_drive 0 1.5
rvcm vcm_drive vcm 1k

* int1 output held at mid scale
vx1p x1p_drive 0 1.5
rx1p x1p_drive x1p 1k
vx1n x1n_drive 0 1.5
rx1n x1n_drive x1n 1k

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

* int2 as in its schematic, with the loop broken at the OTA outputs; the whole
* int2 beside it takes the same current injection, and its closed-loop response
* must match the copy's to show that the copy is int2
xota avdd avss inp inn outp outn vbp vbpc vbn vbnc ctrl int2_ota
xsc avdd avss x1p x1n refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb inp inn x2p x2n int2_sc
xcmfb avdd avss x2p x2n ctrl vcm vbn p1 p1b p2 p2b p1d p1db p2d p2db int2_cmfb

* probes: series voltage and shunt current injection on each side
vinjp x2p outp dc 0 ac 0
vinjn x2n outn dc 0 ac 0
iinjp 0 x2p dc 0 ac 0
iinjn 0 x2n dc 0 ac 0

xdut avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db
+ rsti rstib fbp fbpb fbn fbnb dx2p dx2n int2
idutp 0 dx2p dc 0 ac 0
idutn 0 dx2n dc 0 ac 0

* next stage and routing; the comparators are held in reset, because with x2 balanced the
* operating point finds a decided latch nowhere but at its metastable point, and the 10 fF
* beside each stands for the channel of the input pair once the latch has decided
vcmp_rst cmp_rst_drive 0 {vdd}
rcmp_rst cmp_rst_drive cmp_rst 1k
vcmp_rstb cmp_rstb_drive 0 0
rcmp_rstb cmp_rstb_drive cmp_rstb 1k
xcmp avdd avss x2p x2n p1 p1b p2d p2db cmp_rst cmp_rstb cfbp cfbpb cfbn cfbnb dout cmp
xchannel_p x2p avss cparasitic c=10f
xchannel_n x2n avss cparasitic c=10f
xload_dout dout avss cap_cmim w=5.77u l=5.77u
xwire_p x2p avss cparasitic c=15f
xwire_n x2n avss cparasitic c=15f
xdcmp avdd avss dx2p dx2n p1 p1b p2d p2db cmp_rst cmp_rstb dfbp dfbpb dfbn dfbnb ddout cmp
xdload_dout ddout avss cap_cmim w=5.77u l=5.77u
xdwire_p dx2p avss cparasitic c=15f
xdwire_n dx2n avss cparasitic c=15f
xdchannel_p dx2p avss cparasitic c=10f
xdchannel_n dx2n avss cparasitic c=10f

* dc aids behind 1e12 H: summing nodes at vcmi, outputs at vcm, open in ac; the servos
* are bounded because a steep linear one lets the operating point wander off
bservo_inn servo_inn 0 v = v(vcmi) + 0.3 * tanh(30 * (v(x2p) - v(x2n)))
lservo_inn servo_inn inn 1e12
bservo_inp servo_inp 0 v = v(vcmi) - 0.3 * tanh(30 * (v(x2p) - v(x2n)))
lservo_inp servo_inp inp 1e12
bservo_ctrl servo_ctrl 0 v = v(vbn) + 0.3 * tanh(30 * (0.5 * (v(x2p) + v(x2n)) - v(vcm)))
lservo_ctrl servo_ctrl ctrl 1e12

bdservo_inn dservo_inn 0 v = v(vcmi) + 0.3 * tanh(30 * (v(dx2p) - v(dx2n)))
ldservo_inn dservo_inn xdut.inn 1e12
bdservo_inp dservo_inp 0 v = v(vcmi) - 0.3 * tanh(30 * (v(dx2p) - v(dx2n)))
ldservo_inp dservo_inp xdut.inp 1e12
bdservo_ctrl dservo_ctrl 0 v = v(vbn) + 0.3 * tanh(30 * (0.5 * (v(dx2p) + v(dx2n)) - v(vcm)))
ldservo_ctrl dservo_ctrl xdut.ctrl 1e12

* the phi2 operating point fails gmin and source stepping without a weak shunt on every node
.option rshunt=1e12

* at ss_3v0_m40c and ff_3v6_m40c Newton from zero does not reach the phi1 operating point
* unless both copies of the outputs start at vcm
.nodeset v(x2p)=1.5 v(x2n)=1.5 v(dx2p)=1.5 v(dx2n)=1.5

.control
set num_threads=1
let pm_worst = 360
let k = 0

* states: phi1, phi2, reset in phi1, reset in phi2
while k < 4
  if k = 0
    alterparam phi1 = 1
    alterparam phi2 = 0
    alterparam inreset = 0
    set state = "phi1"
  end
  if k = 1
    alterparam phi1 = 0
    alterparam phi2 = 1
    alterparam inreset = 0
    set state = "phi2"
  end
  if k = 2
    alterparam phi1 = 1
    alterparam phi2 = 0
    alterparam inreset = 1
    set state = "reset_phi1"
  end
  if k = 3
    alterparam phi1 = 0
    alterparam phi2 = 1
    alterparam inreset = 1
    set state = "reset_phi2"
  end
  reset

  * differential loop, then common mode; shorted outputs leave no differential loop in reset
  let mode = 0
  if k > 1
    let mode = 1
  end
  while mode < 2
    if mode = 0
      let sign = -1
      set loop = "dm"
    else
      let sign = 1
      set loop = "cm"
    end

    alter @vinjp[acmag] = 0.5
    alter @vinjn[acmag] = 0.5 * sign
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    alter @idutp[acmag] = 0
    alter @idutn[acmag] = 0
    ac dec 20 1k 10g
    let vx = v(x2p) + sign * v(x2n)
    let ix = i(vinjp) + sign * i(vinjn)
    set voltage_run = "$curplot"

    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @iinjp[acmag] = 0.5
    alter @iinjn[acmag] = 0.5 * sign
    alter @idutp[acmag] = 0.5
    alter @idutn[acmag] = 0.5 * sign
    ac dec 20 1k 10g
    let v2 = v(x2p) + sign * v(x2n)
    let copy_error = vecmax(abs(db(v(dx2p) + sign * v(dx2n)) - db(v2)))
    let i2 = i(vinjp) + sign * i(vinjn)
    let v1 = {$voltage_run}.vx
    let i1 = {$voltage_run}.ix

    * tian's formula
    let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let tmag = mag(t)
    let tphase = 180 / pi * cph(t)
    let ugf = -1
    let phase_ugf = -1
    meas ac ugf when tmag=1 fall=1
    meas ac phase_ugf find tphase at=$&ugf
    let pm = 180 + phase_ugf
    let gain_db = db(tmag[0])
    let ugf_mhz = 1e-6 * ugf
    echo "pm_{$loop}_{$state}_deg = $&pm"
    echo "ugf_{$loop}_{$state}_mhz = $&ugf_mhz"
    echo "t0_{$loop}_{$state}_db = $&gain_db"
    echo "copy_error_{$loop}_{$state}_db = $&copy_error"
    if (ugf < 0) or (pm > 180)
      let pm_worst = -360
    end
    if pm < pm_worst
      let pm_worst = pm
    end
    let mode = mode + 1
  end
  let k = k + 1
end

if pm_worst > -360
  echo "pm_deg = $&pm_worst"
else
  echo "ota2_loop: a crossover was not found"
end
.endc

.end
