ota1_loop OTA1 differential and common-mode loop gain by Middlebrook double injection, switches held in phi1, phi2 and reset

* the loop of int1 closes inside the cell, so the probe sits in a copy of the simulated int1 whose
* OTA outputs are split from x1 (int1_probe, written from the netlist by scripts/ota1_loop.tcl, for
* the schematic and the extracted layout alike). The copy is checked against the cell itself (xdut).

vsupply supply 0 {vdd}
rsupply supply avdd 1
vground avss 0 0

iref 0 ibias 5u
xbias avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

* signal and references through 1 kOhm, one set for the cell and one for the copy
vinp inp_drive 0 1.5
rinp inp_drive inp 1k
vinn inn_drive 0 1.5
rinn inn_drive inn 1k
vrefp refp_drive 0 2.0
rrefp refp_drive refp 1k
vrefn refn_drive 0 1.0
rrefn refn_drive refn 1k
vinpc inpc_drive 0 1.5
rinpc inpc_drive inpc 1k
vinnc innc_drive 0 1.5
rinnc innc_drive innc 1k
vrefpc refpc_drive 0 2.0
rrefpc refpc_drive refpc 1k
vrefnc refnc_drive 0 1.0
rrefnc refnc_drive refnc 1k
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

* the cell
xdut avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x1p x1n int1
icell_p 0 x1p dc 0 ac 0
icell_n 0 x1n dc 0 ac 0

* the copy, with the probe between the OTA outputs and x1
xcopy avdd avss inpc innc refpc refnc vcm vcmi vbp vbpc vbn vbnc vbcm p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x1pc x1nc otap otan int1_probe
vprobe_p otap x1pc dc 0 ac 0
vprobe_n otan x1nc dc 0 ac 0
iprobe_p 0 x1pc dc 0 ac 0
iprobe_n 0 x1nc dc 0 ac 0

* next stage and its wiring for each
xload avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x2p x2n int2
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f
xloadc avdd avss x1pc x1nc refpc refnc vcm vcmi vbp vbpc vbn vbnc p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib
+ fbp fbpb fbn fbnb x2pc x2nc int2
xwire_x1pc x1pc avss cparasitic c=20f
xwire_x1nc x1nc avss cparasitic c=20f

* dc aids behind 1e12 H: summing nodes at vcmi with the outputs balanced, CMFB nodes at the level
* that puts the outputs at vcm; bounded, because steep linear servos let the operating point wander.
* at every analysis frequency they are open, so the CMFB capacitors close the common-mode loop
bservo_sump servo_sump 0 v = v(vcmi) + 0.3 * tanh(30 * (v(x1p) - v(x1n)))
lservo_sump servo_sump xdut.sump 1e12
bservo_sumn servo_sumn 0 v = v(vcmi) - 0.3 * tanh(30 * (v(x1p) - v(x1n)))
lservo_sumn servo_sumn xdut.sumn 1e12
bservo_cmc servo_cmc 0 v = v(vbcm) + 0.3 * tanh(30 * (0.5 * (v(x1p) + v(x1n)) - v(vcm)))
lservo_cmc servo_cmc xdut.cmc 1e12
bservo_sumpc servo_sumpc 0 v = v(vcmi) + 0.3 * tanh(30 * (v(x1pc) - v(x1nc)))
lservo_sumpc servo_sumpc xcopy.sump 1e12
bservo_sumnc servo_sumnc 0 v = v(vcmi) - 0.3 * tanh(30 * (v(x1pc) - v(x1nc)))
lservo_sumnc servo_sumnc xcopy.sumn 1e12
bservo_cmcc servo_cmcc 0 v = v(vbcm) + 0.3 * tanh(30 * (0.5 * (v(x1pc) + v(x1nc)) - v(vcm)))
lservo_cmcc servo_cmcc xcopy.cmc 1e12
bservo_inn2 servo_inn2 0 v = v(vcmi) + 0.3 * tanh(30 * (v(x2p) - v(x2n)))
lservo_inn2 servo_inn2 xload.inn 1e12
bservo_inp2 servo_inp2 0 v = v(vcmi) - 0.3 * tanh(30 * (v(x2p) - v(x2n)))
lservo_inp2 servo_inp2 xload.inp 1e12
bservo_ctrl servo_ctrl 0 v = v(vbn) + 0.3 * tanh(30 * (0.5 * (v(x2p) + v(x2n)) - v(vcm)))
lservo_ctrl servo_ctrl xload.ctrl 1e12
bservo_inn2c servo_inn2c 0 v = v(vcmi) + 0.3 * tanh(30 * (v(x2pc) - v(x2nc)))
lservo_inn2c servo_inn2c xloadc.inn 1e12
bservo_inp2c servo_inp2c 0 v = v(vcmi) - 0.3 * tanh(30 * (v(x2pc) - v(x2nc)))
lservo_inp2c servo_inp2c xloadc.inp 1e12
bservo_ctrlc servo_ctrlc 0 v = v(vbn) + 0.3 * tanh(30 * (0.5 * (v(x2pc) + v(x2nc)) - v(vcm)))
lservo_ctrlc servo_ctrlc xloadc.ctrl 1e12

* start newton with the outputs at vcm: from all nodes at zero the operating point can fail with
* reltol=1e-4, although each integrator alone converges
.nodeset v(x1p)=1.5 v(x1n)=1.5 v(x2p)=1.5 v(x2n)=1.5 v(x1pc)=1.5 v(x1nc)=1.5 v(x2pc)=1.5 v(x2nc)=1.5

.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pm_worst = 360
let bad = 0
let cmfb_ref = 0
let copy_worst = 0
let mode = 0
let sign = -1
let k = 1

* states: phi1, phi2, reset in phi1, reset in phi2
while k < 5
  if k = 1
    set state = "phi1"
  end
  if k = 2
    alterparam phi1 = 0
    alterparam phi2 = 1
    set state = "phi2"
  end
  if k = 3
    alterparam phi1 = 1
    alterparam phi2 = 0
    alterparam inreset = 1
    set state = "reset_phi1"
  end
  if k = 4
    alterparam phi1 = 0
    alterparam phi2 = 1
    alterparam inreset = 1
    set state = "reset_phi2"
  end
  reset

* offset of the CMFB reference from the balanced gate voltage, at the phi1 operating point
  if k = 1
    op
    let cmfb_ref = 1000 * (v(xdut.cmc) - v(vbcm))
  end

* differential loop, then common mode; the probes are driven in antiphase, then in phase
  let mode = 0
  while mode < 2
    if mode = 0
      let sign = -1
      set loop = ""
    else
      let sign = 1
      set loop = "cm_"
    end

* voltage injection in series with the OTA outputs: tv is the returned over the driving voltage
    alter @vprobe_p[acmag] = 0.5
    alter @vprobe_n[acmag] = 0.5 * sign
    ac dec 20 1k 3g
    let tv = -(v(otap) + sign * v(otan)) / (v(x1pc) + sign * v(x1nc))
    set tv_run = "$curplot"
    alter @vprobe_p[acmag] = 0
    alter @vprobe_n[acmag] = 0

* current injection into x1: ti is the current from the OTA over the current into the load.
* The cell takes the same current in the differential pass only, because a common-mode current
* into the cell reaches the copy through the shared bias and vcm, and moved its margin in reset
    alter @iprobe_p[acmag] = 0.5
    alter @iprobe_n[acmag] = 0.5 * sign
    if mode = 0
      alter @icell_p[acmag] = 0.5
      alter @icell_n[acmag] = -0.5
    end
    ac dec 20 1k 3g
    let iy = i(vprobe_p) + sign * i(vprobe_n)
    let ti = -iy / (iy + 1)
    let tv = {$tv_run}.tv
    alter @iprobe_p[acmag] = 0
    alter @iprobe_n[acmag] = 0
    alter @icell_p[acmag] = 0
    alter @icell_n[acmag] = 0

* copy against cell: with the voltage probe at zero the copy is the cell, so both must answer
* the same current alike
    if mode = 0
      let hcell = v(x1p) - v(x1n)
      let hcopy = v(x1pc) - v(x1nc)
      let copy_error = 100 * vecmax(mag(hcopy - hcell) / (mag(hcell) + 1e-3 * vecmax(mag(hcell))))
      echo "copy_error_{$state}_pct = $&copy_error"
      if copy_error > copy_worst
        let copy_worst = copy_error
      end
    end

    let t = (tv * ti - 1) / (tv + ti + 2)
    let tmag = mag(t)
    let tphase = 180 / pi * cph(t)
    wrdata loop_{$loop}{$state}.txt tmag tphase
    let t0_db = db(tmag[0])
    let peak_db = db(vecmax(tmag))
    if vecmax(tmag) > 1
      let ugf = -1
      let phase_ugf = 1e9
      meas ac ugf when tmag=1 fall=1
      meas ac phase_ugf find tphase at=$&ugf
      let pm = 180 + phase_ugf
      let ugf_mhz = 1e-6 * ugf
      echo "pm_{$loop}{$state}_deg = $&pm"
      echo "ugf_{$loop}{$state}_mhz = $&ugf_mhz"
      if (ugf < 0) or (pm > 180) or (pm < -180)
        let bad = bad + 1
      end
      if pm < pm_worst
        let pm_worst = pm
      end
    else

* the outputs are shorted in reset, so a differential loop gain below unity there is a result;
* the common-mode loop is the only one that int1 has in reset and must cross unity in every state
      echo "peak_{$loop}{$state}_db = $&peak_db"
      if (k < 3) or (mode = 1)
        let bad = bad + 1
      end
    end
    echo "t0_{$loop}{$state}_db = $&t0_db"
    let mode = mode + 1
  end
  let k = k + 1
end

* the copy must follow the cell within 1 % of the response over the whole sweep
echo "copy_error_pct = $&copy_worst"
echo "cmfb_ref_mv = $&cmfb_ref"
if copy_worst > 1
  let bad = bad + 1
end
if (bad = 0) and (pm_worst < 360)
  echo "pm_deg = $&pm_worst"
else
  echo "ota1_loop: $&bad checks failed"
end
.endc

.end
