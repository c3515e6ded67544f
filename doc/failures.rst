Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures name the bench
and corner that gave them. All runs are on the schematic, except in the int1 layout section.

bias
----

Cascode bias margin too small
  With three n-units in series under the vbnc replica, the cascoded unit kept
  only 0.08 to 0.10 V above its Vdsat in bias_op. Five units gave 0.19 to
  0.23 V. Four n-units (and four p-units on the vbpc side) were kept, giving
  0.155 to 0.189 V at tt_3v3_27c, ss_3v0_m40c, ff_3v6_m40c and ss_3v0_105c.

bias_op output impedance read 58 MOhm
  The AC analysis ran with the supply and the reference at zero, because the
  DC value of a PWL source is its value at t = 0. The sources were given DC
  values.

bias_op supply current read 38 uA
  The figure included the current of the bench's unit-device loads. An ammeter
  was placed in the supply branch of the bias cell alone.

Singular matrix on the vcmi divider
  The thirteen rhigh of the avdd/3 divider and the cap_cmim on its tap (vtap)
  gave singular-matrix warnings in whole-modulator runs. vcmi now comes from a
  diode-connected nmos w=4u l=5u fed from vbp, with no resistor. It reads
  1.07 to 1.19 V over the corners in bias_op; five diode shapes were compared
  at the four corners and three crossings first (w=2u with l = 2, 4, 5 and
  8 um, w=1u with l = 6 and 10 um), and w/l = 2/5 sits nearest the middle of
  0.9 to 1.3 V.

Slow vcmi in reset
  With 5 uA in the diode, vcmi took about 4 us to return to its level after the
  start-up transient of the output common mode, because reset ties the summing
  nodes and so Cf1 to it. The offset bench then saw vcmi move by 12.5 mV over
  its measured clocks (tt_3v3_27c). At 10 uA (two p-units, diode w=4u) it
  moved by 0.5 mV.

Start-up slowed by the gate area on vbp
  With OTA1 loads of w=208u l=8u, vbp took about 3 us to fall from avdd at
  ss_3v0_m40c, because the one 5 uA branch that sets it also charges the
  gates. Loads of w=104u l=4u halved their gate area and brought vbp, and the
  cascode gates after it, up about 0.5 us sooner. Their flicker term is about
  1.4 times larger, and the noise row keeps 3.3 uVrms of margin.

Bias current over its allocation
  bias draws 38.0 uA at tt_3v3_27c in bias_op against 30 uA, for the 6.6 uA of
  the vbcm replica and the 10 uA of vcmi. It was left so, since the
  modulator's total stays well inside 300 uA.

clkgen
------

Non-overlap out of range
  One delay stage at L = 3 um gave 2.4 ns of non-overlap at tt_3v3_27c. With
  the early-phase delay at L = 8 um, ff_3v6_m40c gave 8.25 ns, too close to the
  8 ns floor, and at L = 10.5 um ss_3v0_105c was expected near 26 ns, over the
  25 ns limit. L = 9 um gave 9.7 to 20.2 ns across the corners.

PSP time-step stall at ff_3v6_m40c
  clkgen_phases stopped with "timestep too small" at node avdd (once at clkb)
  on phase-driver edges. More supply capacitance, other load types, maxord=2,
  smaller steps, abstol, gmin and rshunt each passed once and failed after an
  unrelated sizing change. The deck sets chgtol=1e-16, which passed at every
  corner and raised the CPU time at tt from 26 s to 118 s.

Complement skew
  An always-on transmission gate that matched the delay of the complement path
  was replaced by one small inverter, which gives 0.06 to 0.23 ns of skew
  between each phase and its complement.

Simulation cost of clkgen
  With five long-L delay stages per side, clkgen holds 98 of the 184
  transistors of the modulator and crowds about 650 time points into the
  40 ns after each clock edge. A whole-modulator transient cost 4.4 CPU s per
  simulated microsecond at reltol=1e-3 against 1.1 s with ideal phase sources
  (scratch deck, tt_3v3_27c), so a 256-clock mod_dc run takes about 20 CPU
  minutes.

Redrawn clkgen
  clkgen was redrawn with 44 transistors, one rhigh and cap_cmim delay per
  side in the feedback of a NAND core and one more for the lead of the delayed
  phase. Its clkgen_phases figures stay inside their limits at every corner
  (non-overlap 10.6 ns at ff_3v6_m40c, 22.7 ns at ss_3v0_m40c) and it halves
  the cost, to 2.1 CPU s per microsecond. Three attempts preceded it: an RC
  into an inverter driving the lines gave 3.66 ns edges at ss_3v0_105c; larger
  drivers brought the edges to 2.86 ns but the current to 30.04 uA at
  tt_3v3_27c; and a 49 um feedback resistor left 7.67 ns of non-overlap at
  ff_3v6_m40c, so 70 um was used.

Whole-modulator time-step stalls with the rhigh clkgen
  With the redrawn clkgen, chgtol=1e-16 and itl4=60, mod_dc stopped with
  "timestep too small, trouble with node avdd" 5 to 7 ns after a clock rise,
  at ss_3v0_m40c for all three inputs and at tt_3v3_27c at +0.7 FS
  (169.5 us). A 2 ns step limit, the first clkgen with either charge
  tolerance, abstol=1e-10, gmin=1e-10, rshunt=1e12, method=trap and 1 nF on
  avdd did not clear it. The stop fell where the slow RC of a lead delay
  crossed the threshold of the inverter that it drives, and the record also
  cost about 20 CPU minutes. clkgen was replaced by the ramp clkgen below.

Ramp clkgen
  The delays now come from current-starved ramps of one n-unit (5 uA from the
  bench reference) into cap_cmim, with no rhigh. clkgen_phases reads 14.4 to
  15.0 ns of non-overlap and 6.8 to 7.4 ns of lead at the four corners, and
  19 to 21 uA. A first cut that drove each complement line straight from the
  NAND core, to save four devices a side, left 1.5 ns of skew at ss_3v0_105c
  against 1 ns, so the complements keep their small pre-inverter. The bench
  first read the current of the bias block with that of clkgen and measured
  its mid-rail crossings against a supply taken during the ramp; the bias
  block now has its own source and the supply is read at 10 us.

int1
----

OTA1 gain of 66 dB
  With single sink units the gain was 66 dB. The NMOS cascode at L = 0.5 um has
  an intrinsic gain of about 45, and a sink unit 0.15 V above Vdsat has a gds of
  0.54 uS. Stacked sink units (effective L = 4 um), 8-unit cascodes and an
  80 um / 1 um pair raised it to about 73 dB at mid swing (ota1_dc,
  tt_3v3_27c). This is at the dead-zone floor of 73 dB and short of the 80 dB
  aim.

ota1_dc time-step stall
  The bench stopped with "timestep too small" on avdd at 2 us with the default
  maximum step. A maximum step of 20 ns cured it, but with int2 integrating
  freely it stopped again at 56 us, so int2 is held in reset in ota1_dc while
  its Cs2a still samples x1.

ota1_dc gain moved with the time-step control
  gain_min_db moved by 1.9 dB with the step control when the walk used 0.1 V
  steps, because the input steps of the OTA were only 10 to 20 uV. The walk now
  uses 0.2 V steps.

ota1_loop read the passive loop as loop gain
  A first estimate took -v(x1)/v(sum) with the summing node driven and
  multiplied it by the feedback factor, which counts the passive Cf1 path as
  loop gain, and read 29 degrees at 16.9 MHz in phi1 while the closed loop
  was flat to 30 MHz. The bench now extracts the loop gain of a unilateral OTA
  with Cf1 measured in place. At tt_3v3_27c it agrees with Tian's method on a
  scratch copy built from the sub-cells within 0.01 degree (85.04 degrees at
  56 MHz in phi1). Taking Cf1 2 % too large would move the estimate by
  7 degrees, which is why Cf1 is measured.

ota1_loop operating points
  With int2 held in reset, the phi2 operating point failed ("timestep too
  small", avdd nan). int2 now follows the same held states with its own
  bounded servos.

Held-state noise drift
  The phi2 noise of the held integrator read 225 uV with a 1/f^2 spectrum
  below about 10 kHz, because the held OTA integrates on Cf1 the thermal noise
  of the leakage conductance of the open gates. In operation this term is
  white and about 0.3 uV at the input. The phi2 term takes the white level at
  1 MHz, and the flicker term is read at the summing node.

Flicker noise over its allocation
  noise at tt_3v3_27c and 105 C read 16.27 uVrms against 15 uVrms. Its flicker
  term was 11.9 uVrms against the 6 uVrms allocation, led by the input pair
  (5.6 uV a device), the PMOS loads (3.8 uV a device) and the NMOS sinks
  (1.3 to 3.4 uV a device). A first resize (pair w=160u l=2u, loads two
  p-units in series, vbn sinks four n-units in series) gave 15.21 uVrms: the
  flicker term fell to 7.09 uV but the phi2 term rose from 9.00 to 11.76 uV,
  because the larger pair loads the summing node. The second resize (pair
  w=120u l=1.5u, area x2.25 with W/L kept, loads four p-units in series, vbn
  sinks four n-units in series) gave 14.48 uVrms (phi1 5.81, phi2 10.53,
  flicker 7.49). Its phi2 term is taken from v(x1) - v(sum) and so counts
  (Cs1 + Cp) / Cs1 rather than Cs1 alone, which makes it pessimistic. At
  ff_3v6_m40c and 105 C the same design reads 15.19 uVrms (phi2 11.48 uV), so
  the row is still missed there.

Operating points at ff_3v6_m40c and in noise at 105 C
  ota1_loop failed its operating point at ff_3v6_m40c in every state, and noise
  did the same at tt_3v3_27c and 105 C once OTA1 was resized. Newton from all
  nodes at zero did not converge at the kit's reltol=1e-4, while int1 and int2
  each converged alone. A nodeset of x1p, x1n, x2p and x2n at vcm lets both
  benches converge, and leaves the noise figures of the first OTA1 unchanged.
  ota2_loop failed the same way at ss_3v0_m40c and ff_3v6_m40c and got the
  same nodeset on both copies of x2.

ota1_dc read 39 dB with the redrawn clkgen
  ota1_dc fell from 71.3 dB to 38.8 dB at tt_3v3_27c although int1 had not
  changed. The deck used the interp option, which with the sparser time points
  of the redrawn clkgen returned values of hundreds of volts on clk and the
  phases between time points. The deck now samples a linearized 5 ns grid and
  reads 76.5 dB with the resized OTA1.

Equal time stamps rejected
  The reduction failed two complete mod_dc runs (tt_3v3_27c and ff_3v6_m40c at
  0 FS) because ngspice takes time points closer than the 11 printed digits at
  breakpoints, so two rows print the same time, and the reader demanded a
  strictly rising time. It now accepts equal times and still fails a time
  that falls. The two runs then read 0.0121 % and 0.0000 % of FS.

mod_dc record too short
  The first reduction of a complete 256-clock run failed because the state at
  the end of phi2 of the last clock lies at 267.5 us, after the end of the
  transient at 267.3 us. The transient now runs to 267.6 us.

Offset sample cost
  One offset sample took about 83 CPU s with the first clkgen, most of it in
  the 9 us of reset before the 8 measured clocks.

Folding node emptied in the phi2 kick
  With a 50 uA tail and 20 uA in each cascode branch, the kick steered the
  whole tail into one side, whose cascode then cut off: at ss_3v0_m40c foldp
  rose from 0.43 V to 1.88 V and stayed above 0.8 V for 65 ns (int1_step,
  probed). The loads now carry 0.8 of the tail (0.78 to 0.81 over the
  corners), so each branch keeps current for the steady kick and both outputs
  slew at the half tail. The folding node still rises, to 1.77 V for 22 ns
  above 0.8 V, because the tail node of the pair discharges through the on
  side as a pulse of about 160 uA when the summing node falls. A clamp was
  tried against it: a pmos w=4u l=0.5u from each folding node to avss with
  its gate at avss and its well on the folding node still let foldp reach
  1.36 V at ss_3v0_m40c, and its leakage took the open-loop gain at
  ff_3v6_105c from 73 to 59 dB (scratch bench of the OTA alone). No clamp was
  kept. The pulse comes from the well capacitance of the pair, which was tied
  to the tail node and followed the summing node down. With the wells of the
  pair on avdd the folding node rises from 0.45 V to at most 0.65 V at
  ss_3v0_m40c and 0.71 V at ss_3v0_105c, the common-mode excursion of the kick
  falls from 92 to 21 mV at ss_3v0_m40c, and settling, gain, phase margin and
  noise stay met (int1_step, ota1_dc, ota1_loop and noise, schematic).

Common-mode error from the CMFB reference
  Cr was refreshed to vcm - vbn while the sinks were stacks that vbn did not
  mirror, so the output common mode sat about 24 mV off. With the resized
  sinks the balanced gate voltage lies 36 to 79 mV above vbn (bias_op,
  vbcm_vbn_mv). Cr is now refreshed to vcm - vbcm from a replica of one OTA1
  side in bias. ota1_loop reads the balanced CMFB node 0.21 to 0.31 mV from
  vbcm at every corner (cmfb_ref_mv). In a scratch int1_step with reset held
  to 19.7 us at ss_3v0_m40c, the output common mode settled 0.1 mV below vcm
  at the end of phi1 and 7.9 mV above it at the end of phi2.

Replica off by the finger width
  The first vbcm replica left the CMFB node 7 to 9 mV from vbcm over the
  corners. Its half-tail device had one 3 um finger where the tail had 6 um
  fingers, and its CMFB sink 1.2 um against 2 um, so both carried a different
  current density. The OTA1 tail, CMFB sinks, cascodes and loads were given
  the finger widths of the replica, which left 0.2 to 0.4 mV.

Common mode slow after start-up
  With Cr = 75 fF beside 150 fF of Cc and the gate load of the CMFB sinks,
  the output common mode fell by only about 1.6 times a clock, and int1_step
  began its step with the outputs about 100 mV above vcm at ss_3v0_m40c. With
  150 fF it was 9 mV at the step, and with 300 fF (two units per side) the
  error falls about 3 times a clock.

phi2 noise term read through Cf1
  The phi2 term was taken from v(x1) - v(sum) times Cf1 / Cs1, which counts
  the summing-node parasitic of the input pair as signal gain. It is now the
  voltage across Cs1 at the end of phi2, input-referred with a gain of one.
  A scratch copy of noise with 0.5 pF added on each summing node at
  ff_3v6_m40c and 105 C read 7.39 uVrms against 7.61 uVrms on the Cs1 probe,
  and 18.24 uVrms against 17.09 uVrms on the old probe. With the previous
  OTA1 the same test gave 7.51 against 7.88 uVrms and 12.97 against
  11.48 uVrms.

Noise with the larger cascode current
  With the pair kept at w=120u l=1.5u, the 40 uA branches raised the phi2 term
  to 9.12 uVrms and the total to 13.57 uVrms (noise, ff_3v6_m40c at 105 C),
  because the sinks and loads then carry more gm than the pair. A pair of
  w=240u l=1.5u gave 11.93 uVrms and one of w=320u l=2u 11.48 uVrms, which was
  kept. Its gate capacitance lowers the phi1 crossover to 17 to 25 MHz and
  the kick to 0.60 to 0.66 V, and int1_step still settles within 151 ns.

rhigh noise check named a vector that does not exist
  The check that the rhigh of the vbn filter makes thermal noise referred to
  onoise_total_n.xbias.xr1.nr1, whose name ngspice writes with a trailing
  space, so every run of noise stopped with a missing vector. The check now
  reads the body thermal term by its quoted name; a wrong name stops the run.

ota1_loop copy against the cell
  The loop gain is probed in a copy of int1 built from its sub-cells, checked
  against the cell in the same run. The first check differed by 32 % at 1 GHz
  in phi2, because the next stage of the copy was tied to the references of
  the cell. With its own references the two agree within 1e-6 %. Middlebrook's
  double injection in the copy gave 80.10 degrees in phi1 at tt_3v3_27c where
  the calibrated estimate of the previous bench gave 80.07 degrees on the
  same circuit (scratch, Cr = 150 fF at the time).

Offset bench cost
  One offset sample took 119 CPU s with the resized OTA1, so the 30 samples
  would take about 60 CPU minutes. The comparator, which only made the
  alternating DAC selects, was replaced by p2d gated with the same decision
  pattern, the clock starts after the bias is up at 2.5 us, reset covers
  three clocks, and two clocks are measured in place of eight. The 30 samples
  took 10.9 CPU minutes in one signoff sim and read 1.766 mV at three sigma
  (1.768 mV with four measured clocks). With the instances in the same order,
  so that the mismatch draws match, four samples read 0.0590, 0.0662, 0.3518
  and 0.5353 mV against 0.0613, 0.0662, 0.3522 and 0.5400 mV from the first
  bench. Two clocks of reset were tried and left the bias moving by more than
  5 mV in two of four samples.

int2 and cmp
------------

Comparator hysteresis
  v stayed at 1 for inputs of +-1 mV in cmp_decide. The NAND inputs of the SR
  latch loaded the StrongARM outputs differently for each stored state, which
  skewed each decision toward the last one. Equal two-inverter buffers were
  placed between the StrongARM and the latch.

Output common mode of int2 off by about 50 mV
  startup read 54.6 mV at tt_3v3_27c and 68.8 mV at ff_3v6_m40c against
  50 mV. int2 held its output common mode 54.6 mV above vcm at the end of
  phi1 and 6.6 mV above it at the end of phi2 (tt_3v3_27c), and int1 26 mV
  and 42 mV. The CMFB switches at ctrl, transmission gates of nmos 2u and
  pmos 4u whose PMOS half is off near vbn, opened on p2 together with the
  output-side gates and left their channel charge on ctrl, which floats with
  Cc through phi1. A scratch testbench of int2 with bias, clkgen and cmp
  gave the same 56.6 mV and 5.7 mV. The switches at vbn and ctrl became
  single NMOS of 1u, opening on p1 and p2 ahead of output-side gates on p1d
  and p2d, with a dummy on ctrl driven by p2b. A 1u dummy left 6.5 mV
  between the phases at tt_3v3_27c and 10 mV at ff_3v6_m40c, and a 1.4u
  dummy overshot at ff_3v6_m40c (3.4 mV at the end of phi1 against 7.5 mV at
  the end of phi2), so 1.2u was kept. startup now reads at most 10.9 mV for
  int2 in either phase at every corner.

int2 common-mode offset from its sink
  With the injection cancelled, int2 still sat 23 mV above vcm at tt_3v3_27c
  in the scratch testbench, because ctrl had to rise 23 mV above vbn for the
  sink units, whose drains sit at the folding nodes, to carry the tail and
  load currents. The sink had one unit on vbn and one on ctrl per side. With
  both units on ctrl the CMFB transconductance doubles, ctrl sits 9 to
  16 mV above vbn over the corners and the common mode of int2 6 to 11 mV
  above vcm. A replica branch for the CMFB reference
  would remove the rest at the cost of 5 uA and four devices, and was not
  built.

Mismatch row missed through int1
  cm_startup_mismatch read 55.4 mV in the second of three mismatch samples at
  tt_3v3_27c (33.0 and 41.1 mV in the others) against 50 mV. The figure is
  int1's common mode at the end of phi2, while int2 stays within 6.2 to
  14.5 mV in every sample. The row stays unmet until the int1 common-mode
  reference is mended.

int2 current over its allocation
  int2 draws 20.7 uA at tt_3v3_27c (scratch testbench, after the CMFB
  change) against its 20 uA allocation, because each p-unit carries about
  5.2 uA at the drain voltages of OTA2. The total of 153.9 uA (mod_idd)
  stays well inside 300 uA, so it was left as it is.

Reset released into a metastable decision
  With the first cmp, the StrongARM clock was NOR(p1b, rsti), so a reset
  released in phi1 started an evaluation of x2 while it was still shorted to
  zero. In mod_dc at +0.7 FS (tt_3v3_27c) the first decision after reset came
  out +1 in one run and -1 in another with only the time-step control changed.
  cmp now holds the decision forced to 1 through a latch that is set by rsti
  and cleared when p2d rises after rsti has fallen. After the change the first
  31 decisions at +0.7 FS matched between the two runs, and the first 15
  matched the ideal loop.

Loop-bench operating points
  In ota2_loop, linear common-mode servos of gain 50 gave NaN or "timestep too
  small", and gain 20 converged to a false point with the CMFB node near 77 V.
  Bounded servos (0.3 V at a slope of 9) behind 1e12 H converged. With x2
  balanced the comparator latch was solved at its metastable point, so the
  comparator is held in reset there with 10 fF per input. The phi2 operating
  point needs rshunt=1e12.

Single-device switches in int2
  The common-mode rework had replaced ten signal-path switches of int2 (top
  plates at vcmi and the summing nodes, the DAC switches at refp and refn, the
  reset switches) and the four CMFB switches at vbn and ctrl by single NMOS
  or PMOS devices, where the specification asks for transmission gates. All
  of them are int2_tg gates again, with widths set per instance. Where the
  PMOS half stays off (vbn, ctrl, vcmi) it is drawn at the NMOS width, whose
  overlap charge it matches within 7 %, so that the dummy on ctrl is left
  mostly with channel charge.

ctrl dummy unbalanced by the PMOS halves
  With the 1.2u dummy kept from the single-NMOS switches, the PMOS halves
  returned charge onto ctrl as p2 fell, and int2 sat at +3.1 mV at the end of
  phi1 against +8.4 mV at the end of phi2 (scratch testbench of int2 with
  bias, clkgen and cmp, tt_3v3_27c). A 1.0u dummy balanced tt_3v3_27c
  (+8.1 and +8.3 mV) but left +11.3 mV at the end of phi1 at ff_3v6_m40c, so
  1.1u was kept (+7.9 and +9.5 mV at ff_3v6_m40c, +7.7 and +10.7 mV at
  ss_3v0_m40c). A PMOS half of 3.5 times the NMOS width, which cancels the
  NMOS charge on a 100 fF node at 0.85 to 1.1 V in a scratch testbench, gave
  -11.5 mV at the end of phi1 with the 1.2u dummy, and was not kept because
  its feedthrough follows the supply while the NMOS channel charge that the
  dummy tracks does not.

Comparator offset testbench too costly
  A first cmp_offset read the threshold from three slow ramps of x2 (one
  coarse ramp of 40 clocks, then fine ramps up and down of 24 clocks each)
  and took 7 CPU minutes a sample at tt_3v3_27c, because the clock generator
  costs about 4 CPU s per simulated microsecond. A servo that steps x2 toward
  the threshold with shrinking steps brackets it within 0.2 mV in 19
  decisions, about 70 CPU s a sample.

cmp_offset time-step stalls
  Two of ten mismatch samples at tt_3v3_27c stopped with "timestep too small,
  trouble with node avdd", at 20.52 us and 2.02 us, each 20 ns after a clock
  edge, with a 20 ns step limit and the default iteration limit. The testbench
  now includes the time-step grid of the whole-modulator benches and sets
  itl4=60. All ten samples then completed, and the three samples that had
  completed before moved by less than 0.1 mV.

Whole modulator
---------------

No operating point
  mod_dc at tt_3v3_27c stopped with "Transient op failed, timestep too small"
  in the operating point, because the latches of cmp and the clock generator
  have no operating point that ngspice can find while undecided. The whole-
  modulator benches ramp the supply from zero in 2 us from discharged
  capacitors (uic) and hold rst for 8 clocks after the ramp.

Cost of the 256-clock record
  At reltol=1e-4 a whole-modulator transient took about 9.5 CPU s per simulated
  microsecond with the first clkgen, so mod_dc ran over its 15-minute limit
  at tt_3v3_27c. The deck sets reltol=1e-3. Over the first 31 clocks after reset
  at +0.7 FS, tt_3v3_27c, both tolerances gave the same decisions and settled
  states within 0.08 mV (x1) and 1.2 mV (x2).

Time-step stalls on avdd with the first clkgen
  mod_dc stopped with "timestep too small, trouble with node avdd" at 110 us
  at tt_3v3_27c with the first clkgen and the default iteration limit. With
  itl4=60 the same run reached the end of the record in 21 CPU minutes.

Time-step stalls and the breakpoint grid
  The kit's MOS models are PSP through OSDI. When a Newton solve fails,
  ngspice retries with an eighth of the step, and the OSDI devices start the
  retry from the last, failed iterate rather than from a prediction, so the
  retries fail too until the step is far below what the matrix can resolve.
  A run therefore ends at the first failed Newton solve. These fall where a
  slowly moving node sets off a fast chain (a ramp or RC crossing an inverter
  threshold, a folding node recovering, the bias settling during the supply
  ramp) while the step has grown. In a stalled run a node tied to 1 V through
  1 kOhm and to avdd through 1 GOhm became the trouble node, so avdd itself had
  moved by kilovolts between iterations. Three attempts, each on 30 to 60 us
  of mod_dc, led to the present deck.

  1. Tight charge tolerance. With the ramp clkgen, chgtol=1e-16 or 3e-16
     completed 30.7 us at tt_3v3_27c and ss_3v0_m40c, but took 4.3 to 5 CPU s
     per microsecond (about 20 CPU minutes a record), and at ff_3v6_m40c
     3e-16 stopped during the supply ramp. Every looser setting stopped
     between 1.4 and 11 us: chgtol=1e-15, trtol=15 or 30, reltol=2e-3.
  2. Breakpoint grid at the default charge tolerance. A pwl source loaded
     only by its own resistor puts breakpoints after each clock edge, where
     ngspice restarts with a short step. Every 2 ns for 40 ns completed 30 us
     at two corners; every 4 ns stopped in three of four runs; every 3 ns for
     45 ns completed four of four. The first full record at ss_3v0_m40c then
     stopped at 31.5 us, exactly on a clock edge, where a grid corner and a
     clock corner lay a rounding error apart. The grid is now offset by
     0.5 ns from the clock corners, and the ramp of the supply has its own
     3 ns grid from a pulse source. Without the grid at the ramp a run
     stopped at 1.27 us. A pulse with zero width gave no breakpoints.
  3. Looser tolerances under the grid. reltol=2e-3 matched the decisions and
     settled states of 1e-3 and 1e-4 over 32 clocks at tt_3v3_27c, and cost
     17 % fewer iterations, but its first full record stopped at 50.5 us, and
     with the present int1 and bias it stopped in four of four 60 us runs at
     ff_3v6_m40c, ss_3v0_m40c and tt_3v3_27c. A 4.5 ns grid stopped in four
     of four. itl4 of 20, 200 or 500 left a stall at the same instant, so it
     is not the iteration limit.

  After the transmission gates of int2 got their PMOS halves back, the 3 ns
  grid stopped in eight of ten full records, at ff_3v6_m40c where the lead
  ramps of clkgen cross their inverters (7 to 9 ns after an edge) and at
  ss_3v0_m40c about 20 ns after an edge, where the comparator decides. The
  grid now steps every 0.75 ns in those two windows (5 to 10 ns and 17 to
  25 ns after each edge), and every 2 to 3 ns elsewhere. That grid completed
  four of five records. The fifth stopped in the regeneration of the
  StrongARM from a near-balanced input, even with 0.05 ns steps.

Stall in a near-balanced comparator decision
  With a small differential at its input, the StrongARM outputs hung near
  mid-rail for several nanoseconds, where both first inverters of the output
  buffers conducted and fed the latch's slow regeneration straight into the
  SR latch. The run stopped there at ss_3v0_m40c. The first buffers are now
  skewed (cmp_skew: PMOS 1u/1u, NMOS 2u/0.45u, threshold near 0.9 V), so the
  buffer switches only once the falling output has regenerated, and the run
  then completed. All twelve 256-clock records of the sign-off run completed
  with this comparator and the window grid.

Block benches without the grid
  ota1_dc stopped at 0.77 us at tt_3v3_27c (during the bias start-up, after
  the first clock edge), int1_step at 4.02 us at ff_3v6_m40c and one offset
  sample at 7.52 us, each with "timestep too small, trouble with node avdd".
  These benches use the same clock and clkgen as mod_dc but ran without its
  breakpoint grid. They now include bench/timestep_grid.inc, and ota1_dc and
  int1_step completed at the four corners with it.

int1_step settling not printed
  After the OTA1 rework, the output common mode jumps up by 50 to 110 mV at
  the phi2 edge, so x1p first rose through 70 % of its way back before it
  dipped. The slew measurement found that crossing first, judged its own
  result out of order and printed no settle_ns at any corner. Each side is
  now timed from its own extreme (min_at and max_at).

Stale bias port list in cmp_offset
  The bias block gained the vbcm output while cmp_offset was written, and
  the bench still named nine ports, so every sample stopped with "Too few
  parameters for subcircuit type bias". The bench names vbcm now.

  With the first resized int1 (loads at 0.8 of the tail) and the bias block
  without its rhigh divider and stacked replicas, the 3 ns grid, the default
  charge tolerance and reltol=1e-3 completed 60 us in six of six runs at the
  four corners, where the earlier int1 had stopped three of three at
  ff_3v6_m40c. A record still costs more than the 4 CPU minutes aimed at; the
  CPU table of the design page gives the measured figures.

Port check on folded subcircuit lines
  xschem folds a .subckt line longer than 130 characters onto a continuation
  line, so the port check read only part of the int1 and int2 port lists and
  failed them. The check joins continuation lines first.

int1 layout
-----------

Figures in this section come from the drawn int1, its DRC in the PDK's
KLayout deck and its extraction, through signoff/int1.toml.

Unused ports had no wire to label
  p2d and p2db are ports of int1 with no device inside it, so the layout
  script found no spine for them and stopped. They are labelled on short
  Metal4 stubs of their own.

pSD too close to the gate ends (pSD.i, pSD.i1, pSD.j, pSD.j1)
  With the gate contact at the bottom only, the generator moves the diffusion
  towards the top side of the guard ring. Between them it leaves 0.22 um of
  pSD past the PMOS gate ends and too little space to the NMOS gate ends,
  which gave 175 and 151 errors. The guard ring contacts are now placed 1.2 um from the
  device core on both sides (set_y_to_guard).

Metal2 verticals 0.195 um wide (M2.a)
  Pin positions were taken from the centres of the generator's point labels,
  which lie half a grid step off the 5 nm grid, and the two edges of each
  0.2 um wire then snapped apart (106 errors). Pins now take the label corner,
  which is on the grid, and the wire centre is snapped before the half width
  is added.

Short spines below the Metal4 area (M4.d)
  A net with one track got a spine no longer than its via, under 0.144 um².
  Every spine is now at least 1 um long (17 errors).

TopMetal1 at the top-plate via stacks (TV1.d, TM1.a, TM1.b)
  The TopMetal1 tab of each capacitor unit ended at the centre of its track,
  so the TopVia1 pad stuck out of it as TopMetal1 narrower than 1.64 um (384
  errors of each rule). The tab now runs 0.7 um past the track, and the
  channels keep 2.5 um from the rows on both sides, which also clears the
  1.64 um TopMetal1 space to the unit below (36 errors).

Extracted integrator step 1 % low
  With the tracks of each channel in alphabetical order, int1_step read
  0.4945 V at tt_3v3_27c and 0.4937 V at ff_3v6_m40c on the extracted layout,
  against 0.4997 V on the schematic and a 0.49 V limit. The same extracted
  netlist without its wiring capacitors gave 0.4997 V. The couplings across
  the two sides were uneven (sump to x1n 50 fF against sumn to x1p 8 fF, sump
  to topn 79 fF against sumn to topp 3 fF). Shielding sump and sumn alone with
  avss tracks gave 0.4939 V. On that layout, removing only the wiring
  capacitors on the top plates, the bottom plates or the summing nodes gave
  0.4960, 0.4985 and 0.4976 V, so couplings of all three groups of nets took
  part. An avss track now runs between every pair of signal tracks in every
  channel, and the step reads 0.4987 to 0.4991 V at the three corners.

Planted fault after int1 was drawn
  The fault dac_gate_pmos_off ties the complement enable of one DAC gate of
  int1 to avdd in the schematic, and int1_step caught it at the ss corners
  (439 ns at ss_3v0_m40c against 250 ns). Once the models configuration
  named the int1 layout, every modulator bench simulated the extracted
  netlist, which the schematic patch does not reach, so int1_settling can no
  longer see it. The same slip planted in layout/int1.tcl breaks LVS, and the
  extracted netlist then loses the schematic's net names, so int1_step fails
  on a missing probe rather than on settling. The fault stays as a listed
  miss in signoff/pending, with the LVS result of the patched schematic, and a
  circuit slip in a block that is not drawn (cmp_inputs_swapped, caught by
  cmp_decide) stands beside it.

  The net names were lost because the slip sat in the drawing alone. The
  patch now makes the same slip in xschem/int1.sch and layout/int1.tcl, and
  the fault's build remakes the netlists, the layout and the merged
  extraction. LVS of signoff/int1.toml matches with the patch, and int1_step
  on the patched extracted int1 reads 282.0 ns at ss_3v0_105c and 443.7 ns at
  ss_3v0_m40c against 250 ns (155.5 ns at tt_3v3_27c and 129.6 ns at
  ff_3v6_m40c), so int1_settling catches it and the fault left
  signoff/pending.

Coupling between the spines of int1
  The first extraction of int1 had its Metal4 spines side by side at 0.8 um
  pitch over the whole height of the block, so neighbouring nets coupled by up
  to 75 fF: the Cs1 bottom plate botp into the CMFB node cmc (25 fF), x1n into
  botn (41 fF) and sump into topn (45 fF), each on one side only. The bottom
  plate swings by up to 1 V every clock, so it kicked the CMFB node, and the
  output common mode of int1 sat 70 mV high in int1_alone (1.59 V against
  1.52 V on the schematic) and 57.6 mV off at the end of phi2 in startup at
  ff_3v6_m40c, against 50 mV. The spines now alternate with avss shield
  spines tied to every avss track under them. The largest coupling between
  two signal nets is then 30 fF, between the two plates of Cf1 on each side,
  the same on both sides, and int1_alone reads 1.509 V.

Ties at zero input
  mod_idd, with int1 extracted and the input at exactly zero, stopped at
  26.52 us with "timestep too small, trouble with node avdd", 24 ns after a
  clock rise. A run that saved the comparator nodes showed x2 within 0.03 to
  0.12 mV of zero at every other decision, and the StrongARM outputs hanging
  near mid-rail for about 1 ns before they split, where the stop fell. The
  ideal loop from reset lands exactly on x2 = 0 at 65 of 264 decisions at
  zero input (scripts/loop.tcl's equations), whatever the number of forced
  decisions after reset, while the other inputs of the rows land there at
  most twice. In silicon the sampled noise of int2 (about 0.2 mV at x2)
  settles such ties; the transient has no noise. mod_idd now runs at a DC
  input of 0.26 FS, where the ideal loop keeps x2 at least 13.7 mV from zero
  over its clocks, and the supply current barely depends on the input. The
  rows that name zero input (mod_dc at 0 FS) keep it.

Cost of the extracted int1
  Magic extracts every finger group of the drawing as a transistor of its
  own, so the extracted int1 held 334 PSP instances and 42 shorted dummy
  capacitors where the schematic holds 55 transistors. The first mod_dc runs
  on it had taken 26 CPU minutes without reaching the end of the record,
  against about 14 on the schematic, over the 30-minute limit of the bench.
  make extracted now merges the pieces that share model, length and nets into
  one device of the summed width and finger count, with their junction areas
  summed (scripts/merge_parallel.tcl), drops dummies whose terminals all sit
  on one net, and keeps every wiring capacitor. int1_step at ss_3v0_105c
  reads 189.5 ns on the merged netlist against 189.0 ns on the netlist as
  extracted.

Zero input at ss_3v0_m40c with int1 extracted
  With the extracted int1 (parallel pieces merged), eleven of the twelve
  256-clock mod_dc runs completed, and the run at ss_3v0_m40c, 0 FS stopped
  at 54.52 us, 23 ns after a clock rise, where the comparator decides on a
  tie in x2 (see Ties at zero input). Of the five inputs that model_match
  will use at that corner, -0.7, -0.35 and +0.7 FS completed, and +0.35 FS
  stopped at 3.03 us, just after the supply-ramp grid ends, during the bias
  start-up. The rows that hold the zero-input run stay in signoff/pending
  with the figures of the eleven runs, after the attempts recorded above:
  the tight charge tolerance, the breakpoint grid and its windows, looser
  tolerances, the skewed buffers after the StrongARM and the bench input off
  the ties.

  One more attempt was run on the stopped case alone: the same deck with
  100 pF from avdd to avss beside the 1 Ohm supply resistor, as on-chip
  decoupling would sit. It completed the whole record at ss_3v0_m40c, 0 FS
  (density error 0.0000 % of FS, 16.3 CPU minutes on a loaded machine).
  mod_dc now carries the 100 pF, and so does model_match, whose transistor
  runs are mod_dc's deck. With it, all five inputs of model_match at
  ss_3v0_m40c completed (-0.7, -0.35, 0, +0.35 and +0.7 FS, density errors of
  at most 0.0145 % of FS), the +0.35 FS run included, which had stopped at
  3.03 us without it, and the three mod_dc runs at tt_3v3_27c completed with
  the same densities as before (0.0024 % of FS). The datasheet asks for
  100 pF of decoupling at the pins.

Offset samples with int1 extracted
  In the sign-off run with int1 extracted, 29 of the 30 offset samples
  printed no vos_mv, so the stretch row reads nothing, where the schematic
  gave 2.006 mV at three sigma (tt_3v3_27c, 30 samples, before the wells of
  the pair moved to avdd). The bench prints its figure only when its own
  checks on the bias nets and the common mode pass. Sample 1 reports that
  the bias moved by 5.07 mV and the output common mode by 10.99 mV during
  its measured clocks, so the extracted int1 has not settled its common mode
  by the time the bench measures; the other samples were not read. The row is a stretch row and gates
  nothing, and it is written down as not measured in the README.

Offset common mode still settling from the start-up
  The 11 mV move of the output common mode in offset is the tail of the
  start-up, not a disturbance from reset. Read at the end of every phi1
  (tt_3v3_27c, no mismatch, scratch copies of the offset deck run past 8 us),
  the common mode of the extracted int1 stood 460, 165, 48, 11 and 2.5 mV
  above its final level at 2.97 to 6.97 us. It fell 2.8 to 4.5 times a clock,
  at the same pace before and after rst fell at 5.7 us. The schematic stood
  181 and 33 mV above at 2.97 and 3.97 us and about 2 mV from 4.97 us on.
  Mismatch sample 1 gave the same course on both netlists (1.503 V at 5.97 us
  and 1.492 V at 7.97 us extracted, 1.492 V at both on the schematic). vcmi
  follows the same tail, because reset ties the summing nodes and so Cf1 to
  it, which is why the bias check read 5.07 mV.

  The cause is the wiring capacitance of the CMFB nets to avss in the
  extracted netlist, 193 fF on cmc and 123 to 130 fF on each plate of Cr,
  against Cc = 150 fF. The run starts from zero (uic), so cmc holds no charge
  when the bias comes up, and the more capacitance cmc has to avss, the
  further above vcm that places the outputs. With these five capacitors
  removed from a scratch copy of the extracted netlist, the common mode moved
  by 1.5 mV over the measured clocks, close to the 1.0 mV of the schematic,
  and vcmi by 1.3 mV. With only the one on cmc removed, the common mode moved
  by 3.3 mV.

  offset now holds reset for four clocks instead of three (rst falls at
  6.7 us) and measures at 6.97, 7.97 and 8.97 us. The common mode then moves by
  1.7 to 3.0 mV and the bias by 2.4 to 2.7 mV over the measured clocks. One
  more clock of reset brought the move to 0.17 and 0.29 mV and changed vos_mv
  by 9 and 11 uV in samples 1 and 2, so the remaining tail does not reach the
  figure. The extra clock is paid for by dropping the 3 ns grid over the bias
  start-up (ramp_grid=1), which took about a quarter of the Newton iterations
  in a bench whose supply is not ramped. Sample 1 then takes 24968 iterations
  against 30737 before. On the schematic, samples 1 and 2 read -0.0508 and
  -0.3642 mV against -0.0522 and -0.3657 mV with the old timing.

  All 30 samples now print vos_mv with int1 extracted (signoff sim of offset,
  tt_3v3_27c, 30 samples, build/signoff/offset_run). The mean is 0.138 mV and
  the standard deviation 0.601 mV, so the row reads 1.940 mV at three sigma
  against 2 mV. The run took 16.7 CPU minutes on a machine with a load of 8 to
  12, over the 15 CPU minutes allowed for the bench.

Benches that named schematic internals
  Once the models configuration named the int1 layout, three benches broke
  on names that only the schematic has. ota1_loop built its probe copy from
  the int1 sub-cells, which a flat extraction does not define, and its copy
  then differed from the extracted cell by 272 % of the response; it is now
  a command bench that writes the copy from the simulated int1 itself, with
  the OTA outputs split from x1 (copy error 6e-5 % on the extracted int1).
  noise checked the thermal terms of schematic switch devices by name
  ("RHS invalid" on the extracted netlist); its row is defined on the
  schematic, so it instantiates the schematic under a name of its own.
  startup read the OTA1 tail two levels down (xdut.xint1.x1.tail), a path
  that signoff does not map to the extracted names; the tail headroom is now
  read in int1_step, where int1 is the instance under test.

Common-mode current into the cell of ota1_loop
  The first common-mode pass of ota1_loop drove the cell with the probe's
  current as well, to check the copy in both loops without a run of its own.
  The cell's common-mode current reached the copy through the bias lines and
  vcm that both share, and moved the copy's common-mode margin in reset from
  96.5 to 94.5 degrees (tt_3v3_27c, int1 extracted). The cell now takes the
  current in the differential pass alone, where the two sides cancel on the
  shared nodes.

Cost of the 256-clock record, three more attempts
  One record takes 13.2 CPU minutes at tt_3v3_27c, +0.7 FS and 12.8 at
  ss_3v0_m40c, 0 FS (profile table in the CPU budget of the design page),
  against 5 aimed at. Each attempt was compared first on the first 30.5 us of
  mod_dc at tt_3v3_27c, +0.7 FS (landed deck: 21,931 time points, 66,857
  Newton iterations, 100 CPU s), then at the other corners.

  1. A clock generator on inverter chains with no breakpoint grid. The
     ramps were replaced by chains of long sg13_hv inverters, four of
     L = 4.5 um for the non-overlap and two of L = 3.8 um for the lead, with
     a NOR that lets the delayed phase rise with its early phase (70
     transistors). clkgen_phases read 9.5 to 21.3 ns of non-overlap and 3.9
     to 8.3 ns of lead at the four corners. Without the grid the window
     completed at tt_3v3_27c and ss_3v0_m40c with 14,129 points but 3.9
     iterations a point, for 88 CPU s, and stopped at ss_3v0_105c (15.53 us)
     and at ff_3v6_m40c (1.04 us, in the supply ramp, and 4.5006 us with KLU,
     0.6 ns after a clock rise where the step had grown from 0.2 to 0.4 ns).
     A variant with one long device a stage, so that the chains reset fast
     (62 transistors), stopped at tt_3v3_27c at 1.05 us, and at 9.01 us with
     the supply-ramp grid kept. The landed deck without its grid stopped at
     1.73 us, and with the supply-ramp grid alone at 4.02 us. With ideal
     phase sources in place of clkgen (a diagnostic only) and no grid, the
     window completed at tt_3v3_27c and ss_3v0_m40c in 34.5 and 32.6 CPU s
     with 9,285 points, so the rest of the circuit alone costs about 5 CPU
     minutes a record.
  2. A smooth step limit in place of the breakpoints. A behavioural source
     drove a 1 pF bench capacitor with a sine whose envelope peaks 15 ns
     after each clock edge, so that the truncation error held the step near
     a thirtieth of its period there without restarting the integration.
     With a 26 ns period (steps of 1.2 to 1.9 ns) the ramp clkgen stopped at
     3.02 us (tt_3v3_27c) and 7.51 us (ss_3v0_m40c), with an 8 ns period
     (steps of 0.6 to 0.8 ns) at 4.52 us (ss_3v0_m40c). The chain clkgen
     with a 6 ns period completed three corners but took 19,365 points and
     113 CPU s, more than the landed deck, and stopped at ff_3v6_m40c at
     4.5006 us.
  3. The landed grid, trimmed, with KLU and a longer step limit. KLU gave the
     same time points as the default solver for 13 % less time, the grid
     without its tail from 27.5 to 70 ns cut 9 % of the points, and a 50 ns
     step limit 3 % more. In full records, KLU stopped the runs at
     ss_3v0_m40c, -0.35 and +0.35 FS, at 3.0265 us, 26.5 ns after a clock
     fall during the bias start-up, with the full grid too. Without KLU the
     grid without its tail stopped the -0.35 FS run at the same instant,
     while the full grid completed it. With KLU, the trimmed grid and the
     50 ns step, the run at ss_3v0_m40c, 0 FS stopped at 3.93 us, and the
     coarser points moved the int2 peak at tt_3v3_27c, +0.7 FS by 11.6 mV.
     None of the three was kept.

  Every Newton failure in these decks ends the run, since the OSDI devices
  restart the shorter step from the failed iterate. In a completed window
  (chain clkgen, ss_3v0_m40c) itl4=10 and itl4=60 gave the same iteration
  count, so no time point there took more than ten iterations. A grid does
  not rescue failing solves, it keeps the step short enough that none fails. Each change of the numerics moves the
  instants where a longer step crosses a switching edge, and a change proved
  on 30 us can still stop a record. The record cost stays listed in
  signoff/pending with its best figure.

Stop at ss_3v0_m40c, +0.8 FS in the input sweep
  In the input sweep of make range at the four corners, mod_dc at
  ss_3v0_m40c, +0.8 FS stopped at 3.0265 us with "timestep too small,
  trouble with node inp", 26.5 ns after the clock fall at 3.0 us, while the
  bias is still starting and reset holds the loop. Records at other inputs
  and with other numerics stopped at the same instant before (attempt 3
  above, KLU and the trimmed grid at ss_3v0_m40c, +-0.35 FS). In the start-up
  the ramp current of clkgen is still low, so its non-overlap ramp crosses
  later than in the running clock, and 26.5 ns after the edge falls between
  the grid's breakpoints at 25.0 and 28.0 ns, just past its fine window,
  which steps every 0.75 ns up to 25 ns after each edge. That is the likely cause,
  not yet proven. The mend to try is a fine window that covers
  the later crossings of the start-up, proved on every record. The stop is
  listed in signoff/pending, and the run was not repeated.

Decoupling in the top
  The 100 pF that mod_dc placed across avdd and avss at the pins was a bench
  element, while mod_idd and startup had none. It is now part of the IP, 16
  cap_cmim units of 64.5 um x 64.5 um in spice/mahsigma.spice, so every bench
  that holds the top carries it. It was sized in a supply-bounce run through
  1 Ohm and 1 nH at ss_3v0_m40c, 0 FS, over four clocks after reset:
  49.0 mV peak to peak with no decoupling, 30.9 mV with 20 pF, 16.8 mV with
  50 pF and 8.4 mV with 100 pF (scratch copies of mod_dc, ideal capacitor).
  With 100 pF the bounce read 14.6 mV at ff_3v6_m40c, so the row
  supply_bounce holds it within 20 mV at every corner. With the kit units in
  place of the ideal capacitor, the run at ss_3v0_m40c, -0.35 FS stopped at
  3.0265 us under the trimmed grid of attempt 3 above and completed under the
  full grid, which the records keep.

Cost of the record with the supply at the pins, three more attempts
  These attempts were compared on the first 30.5 us of mod_dc at
  tt_3v3_27c, +0.7 FS (and 0 FS at ss_3v0_m40c), int1 extracted, with the
  comparator of 40 transistors and ``rusage all``. The deck as it stood
  took 21,508 time points through the 1 Ohm supply resistor. Phase sources
  in place of clkgen (pulses at its tt timing, 1 ns edges through 200 Ohm)
  served as a diagnostic only.

  1. The supply through a package. With phase sources and no grid, the
     1 Ohm resistor into the top's 100 pF stopped the run at ff_3v6_m40c,
     +0.35 FS at 17.0 us ("timestep too small" at avdd). 1 Ohm with 1 nH
     completed it, but the wire's ringing set the step and cost 28,296
     points (9,146 rejected) against 18,224 with the pins driven directly.
     The records now drive avdd at the pins, and the bond wire stays in
     supply_bounce, which holds the bounce.
  2. The real clock generator without the grid, with the pins driven
     directly. The ramp clkgen stopped at 1.717 us at tt_3v3_27c ("trouble
     with node inp"), 217 ns after the clock rise in the supply ramp, while
     the ramp nodes nr1 and nr2 fell through the thresholds of the inverters
     that drive the NAND core as the bias came up. With 1 pF at each input
     it stopped at the same instant, and a 1 ns step limit passed it. With
     the clock started at 2.5 us the run stopped at 3.5 us. With the grid
     kept through the supply ramp and reset (to 11.5 us), it stopped 18 ns
     after the first clock edge without it (12.018 us at tt_3v3_27c, 11.518
     us at ss_3v0_m40c, 0 FS), so the ramps need the grid in every clock,
     not only in the start-up. Two variants with larger drivers, one with a
     positive feedback device on each ramp so that it switches like a
     Schmitt trigger (62 transistors), stopped between 1.3 and 1.46 us. With
     phase sources and the pins driven directly the same piece completed
     with 8,243 points at a 20 ns step limit and 7,312 at 200 ns, and at
     ss_3v0_m40c, 0 FS with 7,694 points and 31,733 iterations, against
     19,522 and 66,370 with the grid. So the rest of the circuit needs about
     260 points a clock, and the ramps of clkgen cost the other half of the
     record.
  3. A smaller grid. With the pins driven directly and the full grid the
     piece took 19,381 points at tt_3v3_27c (510 a clock) and 19,261 at
     ss_3v0_m40c. The grid cut to the windows where the ramps cross
     (4.5 to 10.5 ns and 16.5 to 28.5 ns after each edge, at 0.75 ns)
     took 18,039 and 17,830, 7 % less, because each breakpoint costs about
     five short steps whether or not the circuit moves. KLU took more than
     five times as long on the same piece, itl4 of 10, 20 and 60 gave the
     same points (the rejections are truncation errors, not failed Newton
     solves), and phases packed closer in each half-period saved nothing
     (268 points a clock).

  Kept: the pins driven directly, with the full grid, 19,381 points and
  64,499 iterations on the piece at tt_3v3_27c against 21,508 and 64,948
  through 1 Ohm. The grid is the price of clkgen's ramps. A clock generator without ramps would need a long
  chain of fast stages for 8 ns of non-overlap at ff_3v6_m40c, and the chain
  of long-channel inverters tried before stopped as well. The record cost
  stays in signoff/pending with its best figure.

Model
-----

Figures in this section come from the model benches, run with
``signoff sim`` at one corner on the extracted int1.

Noise bench away from its temperature
  The first parameter run of the model benches at tt_3v3_27c took its noise
  term from the noise bench at the corner's own 27 C. The bench then refused
  its figure, because
  its phi1 check compares the sampled variance with 2kT/Cs1 at 105 C and read
  0.79 of it. The noise bench is defined at 105 C, as its row is, so the
  model benches run it there at every corner and the model's thermal term is
  the worst case (11.31 uVrms at tt_3v3_27c).

Cost of model_match
  model_match runs five 256-clock transistor records at each corner, so the
  sign-off run holds 32 whole-modulator records instead of 12. The clean-clone
  run of .ci/run at commit 90348e8 took 708.9 CPU minutes in `make check`
  and 1 hour 37 minutes on eight threads, against 241.8 CPU minutes without
  the model benches, and far above the 200 CPU minutes that CI on two cores
  allows. Every run completed. The cost of one record stays as recorded in
  Cost of the 256-clock record and Time-step stalls and the breakpoint grid,
  after three attempts, and the CPU table of doc/design.rst holds the
  figures.

Model bench judged at every corner
  The first clean-clone run of .ci/run after model_loop joined the
  configuration ended SIGNOFF FAIL. signoff refused loop_sqnr because the
  command read no corner and printed the same figures at each of them, and
  with that row void the fault int2_cs2b_label could catch nothing. The bench
  reads the capacitor ratios of the netlist and runs the model with ideal
  blocks, so no corner bears on it, and its [[bench]] entry now says so with
  no_corners. Every other row of that run passed.

Overload recovery read at the end of the record
  The first run of make model-long read a recovery of 2676 clocks from
  1.2 FS to 0.5 FS at tt_3v3_27c. The states had been back within the peaks
  of an undisturbed 0.5 FS run about 76 clocks after the step, but late in
  the record x2 reached 0.217 V against the undisturbed 0.214 V, and the
  criterion took the last clock outside those peaks. With noise the pattern
  of one input moves a little over a record, so the peaks now carry 10 % of
  margin (32 clocks), and a figure that falls in the last 512 clocks of the
  record is refused as undecided.

Block bench cost
----------------

Figures in this section come from copies of the run.sp that ``signoff sim``
writes, run with ngspice alone and with int1 extracted, as the models
configuration runs it.

int1_step without the clock-edge grid
  With the supply-ramp grid dropped and the clock started at 4.5 us, int1_step
  was first tried with no breakpoints at the clock edges, only its own 2 ns
  grid through the measured phi2. The run stopped with "timestep too small,
  trouble with node avdd" at 6.5207 us, 21 ns after a clock rise
  (tt_3v3_27c). This is the stall of the whole-modulator records: the OSDI
  devices get no predicted start after a failed Newton step, so a long step
  across the ramps of clkgen ends the run. The block benches (ota1_dc,
  int1_step, offset) now carry their own copy of the breakpoints after each
  clock edge, starting at their first clock edge, and no longer include
  bench/timestep_grid.inc. With it, int1_step completed at tt_3v3_27c and
  ss_3v0_105c.

Bias start-up stopped by a stepped supply
  With the clock started late, int1_step at ff_3v6_m40c stopped at 0.766 us
  with "timestep too small" at ibias, in the start-up of the bias. The supply
  then stepped up through 1 Ohm and the reference current switched on at
  once. ota1_dc, int1_step and offset now ramp the supply at the pins and the
  reference current together over 2.2 us, as the whole-modulator benches do.
  int1_step then read 130.7 ns at ff_3v6_m40c and 150.1 ns at ss_3v0_m40c,
  and ota1_dc 76.72 dB and 76.26 dB.

Comparator logic
----------------

Supply step of the select gates
  The select gates and drivers of the comparator of 40 transistors first had
  pmos of 16u. At each edge of p2d they drew a 3.6 mA peak from avdd, more
  than clkgen's 2.0 mA, and supply_bounce read 18.1 mV at ff_3v6_m40c
  against its limit of 20 mV (signoff sim). The pmos are now 4u, which still
  turn the chosen select on within 1.3 to 3.7 ns of p2d (cmp_decide, four
  corners), and the bounce reads 15.1 mV there (clean-clone run of .ci/run
  at 0ea0ebb).

Operating point lost with the reset pull-down on the tail node
  With the logic after the StrongARM cut to 40 transistors, cmp_decide at
  ff_3v6_m40c found no operating point: gmin stepping, source stepping and the
  transient operating point all failed, and every node read NaN. The reset
  pull-down then ran from sb to the tail node tl. In the operating point p1 is
  low, so the tail is off, and the pull-down, on through rsti, drew tl up to
  about avdd minus a threshold, where the input pair is cut off as well. tl was
  left on subthreshold currents alone, which at -40 C are far too small to
  define it. Each of two scratch changes to the netlist of that run let the
  operating point converge with dynamic gmin stepping, as the previous cmp did:
  removing the pull-down and its dummy, and removing the reset nmos of the
  latch, which shows how little held the solution. The pull-down now ends on
  dp, which is precharged with sb, so it carries no current in phi2 and tl
  stays at the input pair's source voltage. cmp_decide then completed at
  ff_3v6_m40c (margin 499.6 ns, no wrong decision).

Planted fault without a count of wrong bits
  With the inputs of the StrongARM swapped, cmp_decide at every corner gave
  no figure at all, so the fault cmp_inputs_swapped ended as a failed run
  rather than a missed row. The bench timed the edge of v after every
  decision, and after a wrong decision v has no edge to time until a later
  clock, or none before the end of the run. That measure found nothing, and
  signoff voids a run in which a failed measure feeds other figures. The
  bench now times only the decisions that came out right, always prints
  wrong_bits, and leaves out the decision time and the margin when a
  decision is wrong. With the fault it reads 24 wrong bits at each of the
  four corners.
