Design review
=============

The plan was reviewed against the specification before any design work. Each
finding below is a case that failed when worked through the plan, with its
fix and the run that covers it. No limit was eased. The result column gives
the run that has been made so far, on the schematic, or says that it has not
been made. The first landed design was reviewed the same way (R7 to R11).
The ramp clock generator that replaced its rhigh delays was given to one more
reviewer who had no part in it and got only the specification and the changed
design (C1 and C2). That reviewer found no fault in the circuit and two in its
testbench. R12 to R16 came from a fresh review of the built design. R15 and
R16 close two gaps in the verification of the drawn int1. R17 to R21 came
from a fresh review of the cost of the proof. The comparator of 40
transistors went to one more reviewer who got only the specification and
the changed design (L1 to L4). That reviewer found no fault in its
decisions, latch, start-up or offset, one in its supply current and three
in its checks and documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 16 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R1
     - int1_step at ss_3v0_105c: the 1 V bottom-plate step throws the output
       about 0.6 V the wrong way, so OTA1 must move about 1.4 pC per side
       instead of the 0.36 pC first budgeted, and a 30 uA tail settles in
       about 270 to 290 ns against 250 ns
     - blocks int1_settling
     - slew budgeted by charge (I_tail1 >= 45 uA), the linear part from the
       kicked error (10.5 tau, gm1 >= 150 uS), the phi2 path at most
       2.5 kOhm with the bench's 1 kOhm; int1 rises to 95 uA and the total to
       185 uA
     - int1_step at every corner, printing settle_ns and the wrong-way peak
       kick_v
     - 149.9 ns at ss_3v0_105c with a wrong-way peak of 1.06 V; 88 to 119 ns
       at the other corners
   * - R2
     - the phase margin read in phi2, where the crossover is lowest; in phi1
       OTA1 sees beta of about 0.94 and 0.8 pF, so a pole placed for 60
       degrees in phi2 leaves 37 to 44 degrees in phi1
     - measurement wrong
     - ota1_loop and ota2_loop hold the switches in phi1, in phi2 and in
       reset and report the lowest margin; the non-dominant pole is placed
       against the phi1 crossover
     - ota1_loop and ota2_loop at every corner in the three states
     - phi1 binds: OTA1 79.9 degrees at 48.7 MHz (phi2 91.0 degrees) at
       ff_3v6_m40c, OTA2 84.2 degrees; reset has no crossover
   * - R3
     - mod_dc at +0.7 FS from reset: the kick carries the x1 waveform to
       about -1.1 V for a few nanoseconds while the settled state is 0.35 V,
       so a swing read from the waveform fails a healthy circuit
     - measurement wrong
     - int1_peak_v and int2_peak_v are the largest states at the end of each
       phase; the per-side waveform extremes are printed beside them and
       held by the project's own row wave_headroom (at least 0.5 V to either
       rail)
     - mod_dc at -0.7, 0 and +0.7 FS at every corner
     - where mod_dc runs to the end, the settled states reach 0.775 V and
       0.356 V and the waveforms stay at least 1.007 V from either rail;
       the runs at ss_3v0_m40c stop with time-step failures first
   * - R4
     - reset that shorts Cf1 puts the OTA1 inputs at the output common mode
       of 1.5 V, which leaves the PMOS tail 0.15 V at ss_3v0_m40c; the
       startup bench released rst while avdd was still under 0.75 V
     - loses margin
     - rst ties each OTA's summing nodes to vcmi and shorts its outputs
       together; benches hold rst 8 clocks after the supply is up and count
       from its fall, and startup holds it until 8 clocks after the ramp
     - startup at every corner, printing the OTA1 input common mode and tail
       voltage for 10 clocks after rst
     - at ss_3v0_m40c the OTA1 input common mode stays within 0.95 to 1.06 V
       and the tail keeps at least 1.06 V across it
   * - R5
     - the SNDR margin left out quantization noise; the ideal loop gives as
       little as 86 dB SQNR at -1 dBFS and 97 to 101 dB at -3 to -6 dBFS
     - loses margin
     - quantization is in the budget; distortion and settling error must
       stay below -97 dBc at -3 dBFS; model_sndr sweeps -8 to -1 dBFS at
       three tone frequencies
     - model_sndr with ideal blocks, then at every corner
     - with ideal blocks the model gives the bits of the loop equations
       (tests/model.test); in the sign-off run model_sndr reads 93.76 to
       95.14 dB at the four corners, peaking at -1 or -2 dBFS and 1785 Hz,
       where the ideal loop gives 100.4 to 101.9 dB, so thermal noise sets
       the peak
   * - R6
     - the CI cost table summed to 199 CPU-min without the planted faults; a
       fault caught by model_match reruns 88 CPU-min, so a whole run could
       need 335 CPU-min
     - loses margin
     - the faults are in the cost table and aimed at short block rows; the
       256-clock run is timed first and model_match runs its transistor runs
       side by side
     - the timing of one mod_dc run at tt_3v3_27c and ss_3v0_m40c in the CPU
       budget of the design page
     - see the design page
   * - R7
     - the whole modulator stopped with "timestep too small, trouble with
       node avdd" in four of twelve 256-clock mod_dc runs (ss_3v0_m40c at
       15.5 and 37.5 us, tt_3v3_27c at +0.7 FS at 169.5 us), and one run
       cost 20 CPU minutes
     - blocks density_tt, density and CI on two cores
     - the rhigh delays of clkgen gave way to current-starved ramps; the
       whole-modulator and block benches share a breakpoint grid that keeps
       the step short where the ramps cross their inverters and the
       comparator decides, at the default charge tolerance and reltol=1e-3;
       the first buffers after the StrongARM are skewed so that a
       near-balanced decision does not stall the run
     - mod_dc at every corner and input, two more inputs at ss_3v0_m40c
       (-0.35 and +0.35 FS), the crossing runs, and the CPU table of the
       design page
     - on the schematic every mod_dc run and the eight crossing runs
       completed; with int1 extracted, eleven of twelve complete and the run
       at ss_3v0_m40c, 0 FS stopped at 54.52 us on a tie in x2 before the
       comparator, until mod_dc took 100 pF of decoupling at the pins, with
       which the five model_match inputs at ss_3v0_m40c and the three mod_dc
       inputs at tt_3v3_27c completed; a run costs 13.9
       CPU minutes at tt_3v3_27c and 14.4 at ss_3v0_m40c (+0.7 FS,
       schematic, timed on a loaded machine) against 4, so the cost part
       stays open too
   * - R8
     - ota1_loop broke the loop with an injected source and scaled the result by a
       calibration against Cf1, so an error in the calibration or a common-mode
       loop left open would move pm_deg unseen
     - measurement unproven
     - ota1_loop takes the loop gain by Middlebrook's double injection on the
       differential loop, between the OTA1 outputs and x1 in a copy of the
       simulated int1 whose OTA outputs are split from x1, with the
       common-mode loop closed through the CMFB capacitors; ota2_loop uses
       Tian's method with both probes at the OTA2 outputs; each holds phi1,
       phi2 and reset and prints the lowest margin
     - ota1_loop and ota2_loop at every corner
     - OTA1: phi1 binds, 80.2 to 83.9 degrees over the corners (lowest at
       ff_3v6_m40c); the old estimate agreed within 0.03 degree at
       tt_3v3_27c. OTA2: lowest 81.8 degrees (common-mode loop, phi1,
       ff_3v6_m40c), differential 84.1 degrees in phi1. A phi1 charge-step
       transient of int2 at tt_3v3_27c overshoots by 0.35 %. No phi1
       transient of int1 was run
   * - R9
     - startup read 54.6 mV at tt_3v3_27c and 68.8 mV at ff_3v6_m40c against
       50 mV: the int2 CMFB switches left their channel charge on ctrl, and
       the int1 CMFB reference Cr was refreshed to vcm - vbn, which is not the
       gate voltage of the balanced sinks
     - blocks cm_startup
     - int2: the CMFB switches at vbn and ctrl open ahead of the output-side
       gates, with a dummy on ctrl, and the whole sink sits on ctrl; int1: Cr
       is refreshed to vcm - vbcm, where vbcm comes from a replica of one
       OTA1 side in the bias block, and Cr is 300 fF; startup prints each
       OTA's common mode per phase and bias_op prints vbcm - vbn
     - startup at every corner, cm_startup_mismatch with three fixed-seed
       samples at tt_3v3_27c
     - 21.3 mV at ff_3v6_m40c (int1 at the end of phi2; int2 within 8 mV),
       11.1 to 16.7 mV at the four crossing corners, and 16.7 to 18.9 mV in
       three fixed-seed mismatch samples at ff_3v6_m40c (startup, schematic)
   * - R10
     - the phi2 noise term was read at the OTA output and referred through
       Cs1/Cf1, which counts the input capacitance of the pair as signal gain
     - unmet row, possibly met
     - the phi2 term is the noise across Cs1 at the end of phi2, referred to
       the input with gain 1
     - noise at every corner at 105 C, and a scratch run with 0.5 pF added on
       each summing node
     - 11.19 to 11.67 uVrms (worst at ff_3v6_m40c); with 0.5 pF added the new
       probe goes from 7.61 to 7.39 uV and the old one from 17.09 to
       18.24 uV
   * - R11
     - in the phi2 kick the whole OTA1 tail steered into one side and emptied
       its folding node (0.43 to 1.74 V at ss_3v0_m40c), the rising side had
       only 20 uA of slew current, and the swing was bounded only 0.5 V from
       the rails
     - loses margin
     - the loads carry 0.8 of the tail, so both outputs slew at half the tail
       or more, and the wells of the input pair sit on avdd, so the tail node
       carries no well capacitance into the kick; int1_step prints slew per side, the common-mode excursion and
       the folding-node voltages; ota1_dc walks +-0.7 V per side, and the row
       int1_side_swing holds each output of the modulator run to that range
     - int1_step at every corner, mod_dc
     - with the loads alone a pulse from the tail node still lifted the
       folding node to 1.77 V at ss_3v0_m40c; with the wells of the pair on
       avdd the folding nodes reach at most 0.65 to 0.71 V (from 0.45 to
       0.55 V) at the four corners, slew is 13.4 to 17.4 V/us per side and
       the common-mode excursion of the kick 20 to 54 mV (int1_step,
       schematic)
   * - C1
     - (review of the ramp clock generator) clkgen_phases read its current
       from the supply that also fed the bias block, 42 uA at tt_3v3_27c
       against 30 uA, while clkgen alone draws 19 uA
     - measurement wrong
     - the bias block has its own supply in the bench, so idd_ua is clkgen
       alone
     - clkgen_phases at every corner
     - 19.1 to 21.2 uA
   * - C2
     - (review of the ramp clock generator) the phase bench ramped the supply
       in 1 us, released rst 7.7 clocks after the ramp and measured nothing
       before 10.2 us, so start-up of the phases was not shown
     - measurement wrong
     - a 2 us supply ramp with the reference, rst released at 10.7 us, and
       the row phase_overlap holds the lower of each pair of lines that must
       never be high together, from t = 0
     - clkgen_phases at every corner
     - at most 0.006 V; the review also found no overlap with the bias
       reference delayed to 3 to 7 us at ss, 3.0 V, -40 C
   * - R12
     - mod_dc carried an ideal 100 pF across avdd and avss that the zero-input
       tie and the +0.35 FS start-up at ss_3v0_m40c needed to complete, and
       the datasheet asked users for it, while mod_idd, startup, int1_step
       and ota1_dc had none; the figures were taken with a part that the IP
       did not contain
     - figures not those of the IP
     - the decoupling is part of the top, 16 cap_cmim units of 64.5 um x
       64.5 um (about 100 pF, 0.067 mm2) in spice/mahsigma.spice, so every
       bench that holds the top carries it; mod_dc no longer adds its own;
       the size was set from a supply-bounce run through 1 Ohm and 1 nH,
       and the row supply_bounce holds the bounce within 20 mV; the block
       benches feed their blocks from their own supply, as before
     - supply_bounce at every corner, mod_dc, model_match, mod_idd and
       startup
     - supply_bounce 7.9 to 15.4 mV (worst at ff_3v6_m40c); mod_dc at
       tt_3v3_27c, +0.7 FS gave the same 32 decisions after reset and the
       same states at every phase end as with the bench capacitor, and the
       other mod_dc runs, the five model_match inputs at ss_3v0_m40c
       (0.0125 % of FS), mod_idd (201.0 uA) and startup (at most 12.1 mV,
       12.2 mV with mismatch) completed within 0.4 mV of the earlier
       figures (signoff sim, int1 extracted)
   * - R13
     - one 256-clock record costs 13 to 14 CPU minutes and the 32 records
       make up about 80 % of CI, so `make check` took 683.6 CPU minutes and
       95 minutes on eight threads
     - CI over its time
     - profiled (CPU budget of the design page); three attempts recorded
       in doc/failures.rst: an inverter-chain clkgen without the breakpoint
       grid, a smooth step limit in place of the grid, and the grid trimmed
       with KLU and a longer step limit; each stopped records that the
       landed deck completes, so none was kept
     - the profile of mod_dc at tt_3v3_27c, +0.7 FS and ss_3v0_m40c, 0 FS,
       and the CI run
     - not repaired: the record costs 12.2 CPU minutes at tt_3v3_27c,
       +0.7 FS and 12.5 at ss_3v0_m40c, 0 FS (13.2 and 12.8 before), and
       CI stays above its time; three more attempts (R18) are recorded, and
       the cost is listed in signoff/pending
   * - R14
     - the model leaves every mechanism but noise ideal, so the sndr row
       restates the noise row and the -97 dBc budget for distortion and
       settling is not measured
     - row unproven
     - carried to the decimator work, where the model's figures are used
       next: OTA1's gain as a function of its state, int2's swing, slew and
       kick, the comparator's offset from a mismatch sample and the model's
       THD at -3 dBFS
     - none yet
     - not repaired here; the datasheet says what the model leaves out
   * - R15
     - ota1_loop drove its probes in antiphase alone, so the common-mode loop
       that the switched-capacitor CMFB closes was never measured, although
       in reset, where the shorted outputs hold the differential loop below
       unity, it is the only loop of int1
     - measurement unproven
     - ota1_loop drives the probes in phase as well, as ota2_loop does,
       prints the common-mode margin of each state (pm_cm_phi1_deg and so
       on) and takes pm_deg as the lower margin of both loops in phi1, phi2
       and reset; the copy is checked in the differential current injection,
       which the cell takes too, instead of in a run of its own
     - ota1_loop at every corner
     - common mode 88.50 to 98.71 degrees, lowest in phi1 at the ss corners
       and 95.2 to 98.7 degrees in reset; the differential loop in phi1
       still binds (81.87 degrees at ff_3v6_m40c), so pm_deg is unchanged;
       a run costs 0.81 CPU minutes at tt_3v3_27c against 0.61 before, and
       at most 1.00 at the other corners (ota1_loop, int1 extracted, four
       corners)
   * - R16
     - the planted fault dac_gate_pmos_off tied the PMOS gate of the DAC
       switch x8 to avdd in the schematic of int1 alone, which the modulator
       benches no longer simulate since int1 is drawn and extracted, so no
       check caught it and it stood as a miss in signoff/pending
     - blocks faults
     - the patch makes the same slip in xschem/int1.sch and
       layout/int1.tcl, so LVS still matches and the extracted int1 carries
       it; the fault's build remakes the netlists, the layout and the merged
       extraction, and the row left signoff/pending
     - the fault dac_gate_pmos_off (int1_settling, settle_ns at most 250 ns),
       LVS of signoff/int1.toml with the patch
     - settle_ns 282.0 ns at ss_3v0_105c and 443.7 ns at ss_3v0_m40c, so
       int1_settling fails (155.5 ns at tt_3v3_27c, 129.6 ns at
       ff_3v6_m40c); signoff/int1.toml passes with the patch, LVS included;
       about 4.2 CPU minutes with the rebuild (int1_step, patched int1
       extracted, four corners)
   * - R17
     - mod_dc ran 0 and +-0.7 FS at four corners in the sign-off run, and
       model_match ran the same deck again at -0.7, -0.35, 0, +0.35 and
       +0.7 FS at the same corners, so 12 of the 32 whole-modulator records
       simulated operating points a second time
     - CI over its time
     - model_match prints for each of its five inputs the figures that the
       mod_dc reduction prints (density error, int1 and int2 peaks, the
       waveform headroom and the int1 side swing), and the worst of them;
       the rows density_tt, density, int1_swing, int2_swing and the
       waveform rows read them, and mod_dc moved to crossings/crossings.toml
       for make run, make crossings and make range
     - model_match at every corner, five inputs
     - every record completed (signoff sim of model_match, four
       corners, int1 extracted): worst density error 0.0194 % FS
       (tt_3v3_27c, -0.35 FS), int1 0.7748 V, int2 0.3710 V, headroom
       1.0824 V and int1 side 0.4242 V, against 0.0145 %, 0.7748 V,
       0.3708 V, 1.083 V and 0.4239 V over the three inputs of the earlier
       CI run; in the clean-clone run of .ci/run at 0ea0ebb, with the select
       pmos at 4u, 0.0194 %, 0.7748 V, 0.3557 V, 1.082 V and 0.4244 V (the
       int2 peak follows the bit pattern, design page); CI holds 20 records
       instead of 32, and make check took 349.7 CPU minutes against 767.6
   * - R18
     - without the breakpoint grid no clock generator reached the record
       budget, and even with phase sources in place of clkgen two of the 20
       operating points stopped at avdd, the node between the bench's 1 Ohm
       and the top's 100 pF
     - CI over its time
     - the whole-modulator benches (model_match and mod_dc, mod_idd,
       startup) and the block benches drive avdd at the pins, since the
       bounce through a bond wire is the row of supply_bounce; with phase
       sources (a diagnostic only) the piece then completes without the
       grid at 260 points a clock, but the ramp clkgen, with or without a
       Schmitt-like feedback, still stops without the grid in every clock,
       so the grid stays (doc/failures.rst, Cost of the record with the
       supply at the pins)
     - the window profile of the design page, model_match at every corner,
       mod_idd, startup
     - repaired for the supply (every record completes); not repaired for
       the cost: one record costs 12.2 CPU minutes at tt_3v3_27c,
       +0.7 FS and 12.5 at ss_3v0_m40c, 0 FS against 5, and stays in
       signoff/pending; the 20 records of model_match, mod_idd (196.9 to
       205.8 uA) and startup (at most 12.2 mV, 14.4 mV with mismatch)
       completed at every corner (signoff sim)
   * - R19
     - ota1_dc and int1_step carried the 245-period supply-ramp grid and
       held reset to 8.7 us, and int1_step held a 2 ns step through the
       whole run for one measured phase
     - CI over its time
     - the clock starts once the bias is up, each bench carries breakpoints
       after its own clock edges only, and int1_step limits its step in the
       measured phi2; the supply and the reference current ramp together
       over 2.2 us, because a stepped supply stopped the bias start-up at
       ff_3v6_m40c
     - ota1_dc, int1_step and offset at every corner
     - points at tt_3v3_27c 32,752 to 24,125 (ota1_dc), 16,046 to 6,959
       (int1_step), 7,260 to 6,462 (offset sample 1); with the supply and reference ramped together,
       int1_step read 130.7 ns at ff_3v6_m40c and 150.1 ns at ss_3v0_m40c,
       and ota1_dc 76.72 dB and 76.26 dB (signoff sim)
   * - R20
     - int2_cs2b_label reran model_sndr at four corners, about 27 CPU
       minutes, for a slip that only moves loop coefficients which the model
       reads from the netlist
     - CI over its time
     - the bench model_loop reads a1, a2 and a2 c2 from the simulated
       netlist and runs the model with ideal blocks (row loop_sqnr, at
       least 95 dB); the fault is aimed at it
     - model_loop and the fault int2_cs2b_label at every corner
     - 100.4 dB ideal loop; with the fault about -4 dB (unstable loop), so
       loop_sqnr fails
   * - R21
     - cmp_decide held a 1 ns step over its whole 11.6 us, and offset ran
       its 30 samples on the extracted int1 where its row is defined on the
       schematic
     - CI over its time
     - cmp_decide limits its step to 50 ns with breakpoints 20 ns after each
       clock edge, and offset runs the int1 schematic, as the README and
       the datasheet say
     - cmp_decide at every corner, offset with 30 samples
     - cmp_decide 77.0 to 46.7 CPU s at tt_3v3_27c with the same figures
       within 1 ps and 0.01 %; offset reads
       the int1 schematic in the README and the datasheet
   * - L1
     - supply_bounce at ff_3v6_m40c read 18.1 mV against 20 mV with the
       comparator of 40 transistors; at the fall of p2d the select gates and
       drivers drew a 3.6 mA peak, more than clkgen's 2.0 mA
     - margin
     - the p2d pmos of the select gates and the pmos of the select drivers
       cut from 16u to 4u
     - supply_bounce at every corner, cmp_decide at every corner and the
       crossings
     - 15.1 mV at ff_3v6_m40c and 5.8 mV at the lowest corner
       (supply_bounce, clean-clone run of .ci/run); the chosen select is on
       within 1.3 ns (ff_3v6_m40c) to 3.7 ns (ss_3v0_105c) of p2d
   * - L2
     - decision_margin times v to the rise of p2d and reads about 499 ns at
       every corner, so it cannot fail, and the timing rule that the
       decision be valid at fbp and fbn 100 ns before p2d cannot hold, since
       the selects are p2d gated; the select timing had no row
     - check missing
     - cmp_decide measures the chosen select from p2d rising to 90 % of the
       supply and from its fall to 10 % to the next rise of p1; the rows
       select_on (at most 5 ns) and select_off (at least 5 ns) hold them,
       and decision_margin and the timing rule now name the latched decision
     - cmp_decide at every corner and the crossings
     - select_on 1.33 ns and select_off 13.08 ns at ff_3v6_m40c, 3.66 ns and
       11.85 ns at ss_3v0_105c; at the other corners and the
       crossings 1.62 to 3.03 ns and 10.44 to 14.95 ns (cmp_decide,
       schematic)
   * - L3
     - rst released while clk is low (3.2 us in a loop of int2, cmp, clkgen
       and bias at tt_3v3_27c) lets the first p1 decide on int2's reset
       residue of +0.04 to +0.08 mV, so with a -1 mV offset the first bit is
       0 instead of the forced 1 and x2 goes to +175 mV instead of -75 mV;
       released in phi1, the first evaluated x2 is -72 mV as intended
     - first bit
     - the datasheet, the README and the note in cmp.sch ask for rst to fall
       while clk is high, as every bench of the whole modulator does (rst at
       x.7 us, 0.2 us after a clock rise); in the review's loop run the
       modulator recovered from the wrong first bit, so no latch on rst was
       added
     - the benches of the whole modulator
     - not a circuit change; the condition is stated in the ports section
   * - L4
     - the datasheet gave the comparator offset of the previous comparator
       (47.2 mV at three sigma) and the README the supply bounce of an
       earlier commit
     - stale figures
     - the datasheet table and the README figures are taken from the
       clean-clone run of .ci/run
     - .ci/run
     - the tables of the datasheet and the README figures come from the
       clean-clone run of .ci/run
