mod_dc whole modulator, 8 clocks of reset then 256 clocks at a DC input

.param vin=0

* under the time-step grid the default charge tolerance holds; a relative tolerance of
* 1e-3 gave the same 32 decisions after reset as 1e-4 at tt_3v3_27c, +0.7 FS, with
* settled states within 0.07 mV (x1) and 0.5 mV (x2), for 53 % of the iterations
.option reltol=1e-3 itl4=60
.include spice/mahsigma.spice

* supply and ground
* the supply ramps up from discharged capacitors, because the whole circuit has no
* operating point that ngspice can find with its latches undecided. The pins are
* driven without a series impedance: the bounce through a bond wire is the row of
* supply_bounce, and the wire's ringing would set the time step of the whole record
vsupply avdd 0 pwl(0 0 2.2u {vdd})
vground avss 0 0

* signal, references and common mode through 1 kOhm
vinp inp_drive 0 {1.5 + vin / 2}
rinp inp_drive inp 1k
vinn inn_drive 0 {1.5 - vin / 2}
rinn inn_drive inn 1k
vrefp refp_drive 0 2.0
rrefp refp_drive refp 1k
vrefn refn_drive 0 1.0
rrefn refn_drive refn 1k
vvcm vcm_drive 0 1.5
rvcm vcm_drive vcm 1k

* bias reference into the pin
iref 0 ibias pwl(0 0 2.2u 5u)

.param ramp_grid=245
.param grid_start=0.5005u
.include bench/timestep_grid.inc

* clock rises at 0.5 us and every microsecond after; reset falls in phi1,
* 8 clocks after the supply is up
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 {vdd} 10.7u {vdd} 10.702u 0)
rrst rst_drive rst 1k

xdut avdd avss inp inn refp refn vcm ibias clk rst dout mahsigma

* next stage: a flip-flop input and its wire
xload dout avss cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
save v(clk) v(rst) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 20n 267.6u uic
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(clk) v(rst) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc

.end
