supply_bounce supply at the pins of the top through a bond wire, over four running clocks

.option reltol=1e-3 itl4=60
.include spice/mahsigma.spice

* bond wire of the supply; the ground stays ideal, so the figure is the bounce of avdd alone
vsupply supply 0 pwl(0 0 2.2u {vdd})
rsupply supply bond 1
lbond bond avdd 1n
vground avss 0 0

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
save v(avdd)
tran 20n 16.5u uic

* four whole periods from the second clock rise after reset
meas tran avdd_max max v(avdd) from=12.5u to=16.5u
meas tran avdd_min min v(avdd) from=12.5u to=16.5u
if (avdd_max > 0) and (avdd_min > 0)
  let bounce = 1000 * (avdd_max - avdd_min)
  echo "bounce_mv = $&bounce"
end
.endc

.end
