bias_op bias voltages, unit currents and cascode margins, start-up from a 10 us supply ramp

* supply ramp from zero; the dc values serve the ac runs
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply avdd 1
vground avss 0 0

* the reference is drawn from the bias cell's own supply branch, so it counts in idd
vidd avdd avdd_bias 0
iref avdd_bias ibias dc 5u pwl(0 0 10u 5u)
xdut avdd_bias avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

* one n stack and one p stack per OTA output, two outputs
vout out 0 1.5
xn1 nd1 vbn avss avss sg13_hv_nmos w=2u l=2u ng=1 m=1
xnc1 nsense1 vbnc nd1 avss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
vn1 out nsense1 0
xn2 nd2 vbn avss avss sg13_hv_nmos w=2u l=2u ng=1 m=1
xnc2 out vbnc nd2 avss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xp1 pd1 vbp avdd avdd sg13_hv_pmos w=6u l=2u ng=1 m=1
xpc1 psense1 vbpc pd1 avdd sg13_hv_pmos w=6u l=0.5u ng=1 m=1
vp1 psense1 out 0
xp2 pd2 vbp avdd avdd sg13_hv_pmos w=6u l=2u ng=1 m=1
xpc2 out vbpc pd2 avdd sg13_hv_pmos w=6u l=0.5u ng=1 m=1

* ac probes for the output resistance of vbn and vcmi
iprobe_vbn 0 vbn dc 0 ac 1
iprobe_vcmi 0 vcmi dc 0 ac 0

.control
set num_threads=1
save v(vbn) v(vbp) v(vbnc) v(vbpc) v(vcmi) v(vbcm) v(nd1) v(pd1) v(avdd) i(vidd) i(vn1) i(vp1)
save @n.xn1.nsg13_hv_nmos[vdss] @n.xp1.nsg13_hv_pmos[vdss]
tran 20n 40u

* settled values 30 us after the ramp starts
meas tran vbn_end find v(vbn) at=40u
meas tran vbp_end find v(vbp) at=40u
meas tran vbnc_end find v(vbnc) at=40u
meas tran vbpc_end find v(vbpc) at=40u
meas tran vcmi_end find v(vcmi) at=40u
meas tran vbcm_end find v(vbcm) at=40u
meas tran in_end find i(vn1) at=40u
meas tran ip_end find i(vp1) at=40u
meas tran nvds find v(nd1) at=40u
meas tran pvds find v(pd1) at=40u
meas tran vsup find v(avdd) at=40u
meas tran nvdsat find @n.xn1.nsg13_hv_nmos[vdss] at=40u
meas tran pvdsat find @n.xp1.nsg13_hv_pmos[vdss] at=40u
meas tran idd avg i(vidd) from=30u to=40u

* 10 us after the ramp
meas tran vbn_20 find v(vbn) at=20u
meas tran vbp_20 find v(vbp) at=20u
meas tran vbnc_20 find v(vbnc) at=20u
meas tran vbpc_20 find v(vbpc) at=20u
meas tran vcmi_20 find v(vcmi) at=20u
meas tran vbcm_20 find v(vbcm) at=20u

if vbn_end > 0.5 and vcmi_end > 0.5 and vsup > 2.5
  echo "vbn_v = $&vbn_end"
  echo "vbp_v = $&vbp_end"
  echo "vbnc_v = $&vbnc_end"
  echo "vbpc_v = $&vbpc_end"
  echo "vcmi_v = $&vcmi_end"
  echo "vbcm_v = $&vbcm_end"

* the CMFB reference of int1 against vbn, to which Cr was refreshed before the replica
  let vbcm_vbn = 1000 * (vbcm_end - vbn_end)
  echo "vbcm_vbn_mv = $&vbcm_vbn"
  let unit_n = in_end * 1e6
  let unit_p = ip_end * 1e6
  echo "unit_n_ua = $&unit_n"
  echo "unit_p_ua = $&unit_p"
  let ncas = nvds - nvdsat
  let pcas = vsup - pvds - pvdsat
  echo "ncas_margin_v = $&ncas"
  echo "pcas_margin_v = $&pcas"
  let idd_ua = idd * 1e6
  echo "idd_ua = $&idd_ua"
  let err_vbn = 1000 * abs(vbn_20 - vbn_end)
  let err_vbp = 1000 * abs(vbp_20 - vbp_end)
  let err_vbnc = 1000 * abs(vbnc_20 - vbnc_end)
  let err_vbpc = 1000 * abs(vbpc_20 - vbpc_end)
  let err_vcmi = 1000 * abs(vcmi_20 - vcmi_end)
  let err_vbcm = 1000 * abs(vbcm_20 - vbcm_end)
  let err_max = max(max(max(err_vbn, err_vbp), max(err_vbnc, err_vbpc)), max(err_vcmi, err_vbcm))
  echo "startup_vbn_err_mv = $&err_vbn"
  echo "startup_max_err_mv = $&err_max"
end

* small-signal output resistance at 1 kHz
op
ac lin 1 1k 1k
let zvbn = mag(v(vbn)) / 1000
echo "vbn_zout_kohm = $&zvbn"
alter iprobe_vbn acmag = 0
alter iprobe_vcmi acmag = 1
ac lin 1 1k 1k
let zvcmi = mag(v(vcmi)) / 1000
echo "vcmi_zout_kohm = $&zvcmi"
.endc

.end
