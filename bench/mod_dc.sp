mod_dc whole modulator, 8 clocks of reset then 256 clocks at a DC input

.param vin=0

* the kit's PSP models come in through OSDI, which gets no predicted start after a
* rejected Newton step, so a step that jumps across a switching edge can end the run
* with "timestep too small". Breakpoints every 3 ns for 45 ns after each clock edge,
* and every 3 ns through the supply ramp, keep the step short wherever the circuit
* switches, and the charge tolerance stays at its default.
.option reltol=1e-3 itl4=60
.include spice/mahsigma.spice

* supply and ground
* the supply ramps up from discharged capacitors, because the whole circuit has no
* operating point that ngspice can find with its latches undecided; the ramp ends
* off the clock edges, where its corner once stalled the time step
vsupply supply 0 pwl(0 0 2.2u {vdd})
rsupply supply avdd 1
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

* time-step grid, loaded by nothing but its own resistor. It is offset by 0.5 ns from
* the clock corners, because two breakpoints a rounding error apart force a step far
* below what the matrix can resolve
vgrid grid 0 pwl(0 0 3n 1m 6n 0 9n 1m 12n 0 15n 1m 18n 0 21n 1m 24n 0 27n 1m 30n 0
+ 33n 1m 36n 0 39n 1m 42n 0 45n 1m 55n 0 70n 1m 500n 0 r=0) td=0.5005u
rgrid grid 0 1k
vgridup gridup 0 pulse(0 1m 0 3n 3n 3n 12n 245)
rgridup gridup 0 1k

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
