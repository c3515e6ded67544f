mod_idd whole modulator supply current over 20 running clocks

* relative tolerance and grid as in mod_dc
.option reltol=1e-3 itl4=60

.include spice/mahsigma.spice

* the supply ramps up from discharged capacitors, because the whole circuit has no
* operating point that ngspice can find with its latches undecided; the ramp ends
* off the clock edges, where its corner once stalled the time step
* the pins are driven without a series impedance; the bounce through a bond wire is
* the row of supply_bounce
vsupply avdd 0 pwl(0 0 2.2u {vdd})
vground avss 0 0

* a DC input of 0.26 FS, because at exactly zero every other decision is a tie in x2, where the
* StrongARM hangs at its metastable point and the transient stalled; the current barely moves with it
vinp inp_drive 0 1.63
rinp inp_drive inp 1k
vinn inn_drive 0 1.37
rinn inn_drive inn 1k
vrefp refp_drive 0 2.0
rrefp refp_drive refp 1k
vrefn refn_drive 0 1.0
rrefn refn_drive refn 1k
vvcm vcm_drive 0 1.5
rvcm vcm_drive vcm 1k

iref 0 ibias pwl(0 0 2.2u 5u)

.param ramp_grid=245
.param grid_start=0.5005u
.include bench/timestep_grid.inc

vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 10.7u {vdd} 10.702u 0)
rrst rst_drive rst 1k

xdut avdd avss inp inn refp refn vcm ibias clk rst dout mahsigma
xload dout avss cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
save i(vsupply)
tran 20n 32.5u uic

* 20 whole periods from the second clock rise after reset
meas tran supply_avg avg i(vsupply) from=12.5u to=32.5u
let idd = -1e6 * supply_avg
echo "idd_ua = $&idd"
.endc

.end
