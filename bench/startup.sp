startup supply ramp from discharged capacitors, common mode of both OTAs after 20 us

* a relative tolerance of 1e-3 read cm_error_mv 0.36 mV below 1e-4 at tt_3v3_27c
.option reltol=1e-3 itl4=60

.include spice/mahsigma.spice

* 10 us ramp from zero, the bias reference with it
* the pins are driven without a series impedance; the bounce through a bond wire is
* the row of supply_bounce
vsupply avdd 0 pwl(0 0 10u {vdd})
vground avss 0 0
iref 0 ibias pwl(0 0 10u 5u)

.param ramp_grid=880
.param grid_start=0.5005u
.include bench/timestep_grid.inc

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

* reset held until 8 clocks after the ramp
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 18.7u {vdd} 18.702u 0)
rrst rst_drive rst 1k

xdut avdd avss inp inn refp refn vcm ibias clk rst dout mahsigma
xload dout avss cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
save v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(avdd) v(xdut.xint1.sump) v(xdut.xint1.sumn)
tran 20n 30.5u uic

set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) v(avdd) v(xdut.xint1.sump) v(xdut.xint1.sumn)
.endc

.end
