Design and budgets
==================

mahsigma is a fully differential, second-order, single-bit switched-capacitor
delta-sigma modulator on the SG13G2 thick-oxide devices (sg13_hv_nmos,
sg13_hv_pmos) at 3.3 V. It samples at 1 MHz with an oversampling ratio of 256,
so the signal band is 1.95 kHz. Full scale is +-1 V differential around
vcm = 1.5 V. Two delaying integrators in a CIFB loop take their feedback from
one comparator decision.

The sizes of every block follow from the budgets below, written before the
cells. Each figure names the bench that measures it. Measured values are in
the results table of the README.

Loop
----

=============  ======  ===============================================
coefficient    value   realised as
=============  ======  ===============================================
a1 = b1        0.25    Cs1 / Cf1 = 1.2 pF / 4.8 pF, input and DAC share Cs1
a2             0.25    Cs2a / Cf2 = 0.2 pF / 0.8 pF
a2 c2          0.125   Cs2b / Cf2 = 0.1 pF / 0.8 pF
=============  ======  ===============================================

c2 / a1 = 2 gives the noise transfer function (1 - z^-1)^2. From reset, the
ideal difference equations keep the settled states within 0.775 V (first
integrator) and 0.356 V (second) at +0.7 FS. These figures are computed by
scripts/loop.tcl and checked in tests/bitstream.test.

Noise budget
------------

All terms are input-referred and differential, at 105 C (kT = 5.22e-21 J), in
10 Hz to 1.95 kHz. Sampled white noise falls into the band by 1/OSR.

=====================================  ============  ============  =========================================
term                                   allocation    measured      sizes
=====================================  ============  ============  =========================================
phi1 sampling, 2 kT / (OSR Cs1)        5.8 uVrms     6.11 uVrms    Cs1 = 1.2 pF per side (4.1 uVrms a side)
phi2 switches and OTA1 thermal         8.2 uVrms     7.61 uVrms    gm1, beta1 = 0.76, C_eff = 1.55 pF
OTA1 flicker                           6 uVrms       5.67 uVrms    input-pair area, L = 8 um NMOS sinks
int2, comparator, references, clocks   3 uVrms       3 uVrms       shaped by the loop or common mode
total                                  12.1 uVrms    11.67 uVrms   against 15 uVrms
=====================================  ============  ============  =========================================

The measured column is the bench noise at ff_3v6_m40c with the temperature
set to 105 C, the worst of the four corners at 105 C, on the schematic. The
other three give 11.19 to 11.41 uVrms. The last term is not simulated and
stands at its allocation. The phi1 term at the bcs capacitors of this corner
is above its allocation because Cs1 is smaller there.

Cs1 follows from kT/(OSR C) at 105 C. With 1.2 pF per side the sampled term is
(4.1 uV)^2 per side. The bench noise estimates each phase from .noise, because
ngspice has no periodic noise analysis and its devices are silent in
transient. In both phases it reads the noise voltage across Cs1. The charge
that Cs1 leaves on Cf1 over a clock is Cs1 times the voltage across it at the
end of phi2, which is the transfer of the input itself, so that voltage is
input-referred with a gain of one. The charge on the summing-node parasitic
returns in the next phi1 and is not counted.

Quantization is not negligible. Over 2^18 clocks the ideal loop gives 97 to
101 dB SQNR at -3 to -6 dBFS, so with 12.1 uVrms of thermal noise the peak
SNDR is about 91 dB and distortion plus settling error must stay below
-97 dBc at -3 dBFS.

Settling budget
---------------

The half-phase is split between slew and linear settling at ss_3v0_105c with
wcs capacitors. A full-scale step (u - v = 2 V) moves the output by 0.5 V
differential, so 0.01 % is 50 uV. The 1 V bottom-plate step first throws each
output about 0.6 V the wrong way, so OTA1 must move Cs1 x 1 V + C_L x 0.25 V,
about 1.4 pC per side. The linear part starts from about 1.7 V of differential
error, which takes ln(1.7 V / 50 uV) = 10.4 time constants.

=========================================  ========  ======================================================
part                                       time      sets
=========================================  ========  ======================================================
slew of the falling side, 1.4 pC at 25 uA  60 ns     I_tail1 >= 45 uA
slew of the rising side, 1.4 pC at 25 uA   60 ns     I_load >= I_tail1 / 2 at every corner (0.8 is used)
linear, 10.5 tau                           150 ns    tau <= 14 ns, gm1 >= 150 uS
switches, references, edges                15 ns     phi2 path <= 2.5 kOhm with the bench's 1 kOhm
total                                      225 ns    against 250 ns, the two sides slewing together
=========================================  ========  ======================================================

The kick steers the whole tail into one side of the pair. The falling output
is discharged by its cascode, which then carries the whole sink current, less
its load, so it slews at I_tail1 / 2. The rising output is charged by its load
less what its cascode still carries, I_load - I_tail1 / 2, which is again
I_tail1 / 2, but only while that cascode keeps a current. With loads below
I_tail1 / 2 the cascode cuts off, its folding node flies up, the rising output
gets no more than its load, and the output common mode follows the difference.
The loads are therefore set at 0.8 of the tail, 0.78 to 0.81 over the corners.

C_eff = C_L + Cf1 (Cs1 + Cp) / (Cs1 + Cf1 + Cp) is about 1.55 pF with wcs
capacitors, with C_L of about 0.3 pF (CMFB and wiring) and beta1 about 0.76.
The 10.5 tau hold for a phase margin of at least 66 degrees in phi2. In phi1
OTA1 sees beta of about 0.94 and about 0.8 pF, so its crossover is 2.2 times
higher there. phi1 therefore binds the phase margin and the non-dominant pole
must sit at 300 Mrad/s or more. The benches int1_step and ota1_loop measure
these.

The loop of OTA1 closes inside int1, so ota1_loop probes a copy of the
simulated int1 in which scripts/ota1_loop.tcl moves the drains of the output
cascodes (the outputs of int1_ota on the schematic) from x1p and x1n to
ports of their own. The probe then measures the schematic or the extracted
layout, whichever the configuration simulates. The probes are driven in
antiphase for the differential loop and in phase for the common-mode loop,
which the switched-capacitor CMFB closes. In reset the shorted outputs leave
the differential loop below unity, so the common-mode loop is then the only
loop of int1. ota1_pm takes the lower margin of both loops in phi1, phi2 and
reset. In the differential pass the cell takes the same current as the copy,
and the two responses must agree within 1 % from 1 kHz to 3 GHz.

The wells of the input pair are tied to avdd, not to the tail. With the wells
on the tail, the summing node fell by about 0.44 V at the start of the kick,
the tail node and its well capacitance followed it, and the on side of the
pair passed that charge as a pulse of about 160 uA on top of the tail current,
which lifted its folding node to 1.77 V at ss_3v0_m40c with the cascode cut
off. On avdd the well no longer loads the tail node, and the folding nodes
rise by at most about 0.2 V in the kick at every corner (int1_step,
schematic). The body effect this costs lifts Vsg of the pair by about 0.1 V,
which the tail keeps in saturation at ss_3v0_m40c (ota1_dc walks its full
range there). int1_step prints the highest folding-node voltage
(fold_max_v) beside the slew of each side (slew_rise_vus, slew_fall_vus) and
the output common-mode excursion in the kick (cm_kick_mv).

Gain
----

OTA1 gain is set by the dead-zone bound A1 >= x_hat / delta. x_hat = 0.125 V is
the second integrator's state in the idle pattern of the ideal loop and
delta = 28 uV is the smallest DC step to resolve, the noise floor of an 88 dB
converter. This gives A1 >= 4500 (73 dB) at mid swing at every corner, and the
design aims at 80 dB there. The specification's floor of 60 dB across +-1 V
differential output binds at the ends of the swing. Linear leakage theory asks
only OSR/pi, about 38 dB. OTA2 aims at 50 dB.

The bench ota1_dc measures the gain from the integrator itself. It walks x1
from -1.4 V to +1.4 V differential in 0.2 V steps, so each output moves 0.7 V
either side of vcm, and takes the smallest gain of any step. The waveforms of
the modulator must keep each output within 0.7 V of vcm for the figure to
hold, kicks included.

The block benches that run the clock (ota1_dc, int1_step, offset) let the
bias start up from zero with the clock held low, and start the clock once the
bias is up. They carry their own breakpoints after each clock edge, the same
as those of the whole-modulator benches, from their first clock edge on.
ota1_dc holds reset for three clocks and walks x1 down for seven more before
the first step that it reads. int1_step holds reset for four clocks, so that
the common mode of the extracted int1 has settled, and adds breakpoints every
2 ns through the measured phi2 only.

Headroom at 3.0 V
-----------------

==============================  ======================  ==========================================
node                            range                   margin
==============================  ======================  ==========================================
OTA outputs, per side           1.0 to 2.0 V            two Vdsat of about 0.25 V at each rail leave >= 0.4 V
OTA input common mode vcmi      0.9 to 1.3 V            PMOS tail plus Vsg <= 1.35 V at ss_3v0_m40c
transmission gates              1.0 to 2.0 V            Ron Cs1 <= 5 ns at mid-rail, cold and slow
==============================  ======================  ==========================================

Reset ties each OTA's summing nodes to vcmi, not to the output common mode, so
the PMOS tail keeps its headroom while rst is high.
int1_step prints the lowest source-drain voltage of the OTA1 tail through
reset and the phi2 kick (ota1_tail_vsd_min_v). With the wells of the pair on
avdd it reads 0.66 V at ss_3v0_m40c on the extracted int1, and startup prints
the input common mode of OTA1 over the ten clocks after rst falls.

Bias distribution
-----------------

The bias block turns the 5 uA reference into gate voltages defined by unit
devices. OTA currents are set by widths at the unit current density. Where a
device is longer than the unit for flicker noise or gain, it is one device of
the summed length rather than a stack of units, and a replica of the same
shape sets any voltage that depends on it.

=====  ==========================================================================
net    what sets it
=====  ==========================================================================
vbn    sg13_hv_nmos w=2u l=2u at 5 uA, source at avss
vbp    sg13_hv_pmos w=6u l=2u at 5 uA, source at avdd
vbnc   sg13_hv_nmos w=2u l=0.5u cascode over w=2u l=8u, 0.18 to 0.20 V above Vdsat
vbpc   sg13_hv_pmos w=6u l=0.5u cascode under w=6u l=8u, 0.17 to 0.21 V above Vdsat
vcmi   OTA input common mode, diode w=4u l=5u at 10 uA, 0.9 to 1.3 V
vbcm   CMFB reference of int1, one OTA1 side at a tenth of its width
=====  ==========================================================================

vbcm is the gate voltage at which the two sinks of an OTA1 side carry exactly
half the tail plus the load. Cr in the int1 CMFB is refreshed to vcm - vbcm,
so the output common mode settles at vcm. The replica holds a half-tail
device, one pair device with its gate at vcmi, a load under its cascode, an
NMOS cascode on vbnc, a vbn sink and a CMFB sink that is diode-connected
through that cascode. Each has the finger width of its OTA1 device, because a
narrower finger carries a different current density and the replica was
first 7 mV off for it. vbcm lies 36 to 79 mV above vbn (bias_op, schematic),
which is the common-mode error that refreshing Cr to vcm - vbn would leave.

Blocks
------

int1 holds OTA1, its switched-capacitor CMFB, the capacitor arrays and the
switches. The sizes follow from the budgets above.

=====================  ==================================================  ==============================================
part                   size                                                from
=====================  ==================================================  ==============================================
tail                   pmos w=60u l=2u, 10 p-units in 3 um fingers, 53 uA  slew of each side at I_tail1 / 2
input pair             pmos w=320u l=2u, wells on avdd                     gm1 >= 150 uS at ss_3v0_105c, flicker area
vbn sinks              nmos w=80u l=8u per side, about 50 uA               flicker, gain
CMFB sinks             nmos w=12u l=4u per side on cmc, about 15 uA        CMFB range, small gate load on cmc
NMOS cascodes          w=32u l=0.5u, 42 uA                                 half the vbnc replica density, sink headroom
PMOS loads             pmos w=104u l=4u per side, 42 uA                    0.8 of the tail (rising-side slew), flicker
PMOS cascodes          w=48u l=0.5u on vbpc                                vbpc replica density, output swing at 3.0 V
CMFB                   Cc = 150 fF, Cr = 300 fF, Cr refreshed in phi2      common-mode error falls about 3 times a clock
switches               nmos 10u / pmos 20u, l=0.45u                        Ron Cs1 < 1 ns, phi2 path about 2.1 kOhm
Cs1, Cf1               8 and 32 units of 150 fF per side                   a1 = 0.25, kT/C
=====================  ==================================================  ==============================================

On the extracted int1 the CMFB nets carry 193 fF (cmc) and 123 to 130 fF
(each plate of Cr) of wiring capacitance to avss. A run that starts from zero
then leaves the bias start-up with the output common mode 0.46 V above its
final level at the end of the first phi1, against 0.18 V on the schematic, and
the error falls 2.8 to 4.5 times a clock (offset deck, tt_3v3_27c). mod_dc
holds reset for ten clocks and int1_step for four. The offset row is defined
on the schematic, so the offset bench runs the schematic of int1, where three
clocks of reset suffice.

int2 uses the OTA1 topology at a fifth of its current. Where units share all
their terminals they are drawn as one device of the summed width, because each
device costs simulation time in the whole-modulator runs.

=====================  ===============================================  =============================================
part                   size                                             from
=====================  ===============================================  =============================================
tail                   2 p-units as one pmos w=12u l=2u, 10 uA          OTA1 scaled by a fifth
input pair             pmos w=10u l=0.5u                                gm about 60 uS, small Cgs keeps beta
sinks                  2 n-units as one nmos w=4u l=2u a side, on ctrl  common-mode offset, see below
NMOS cascodes          w=2u l=0.5u on vbnc                              folding pole
PMOS loads             one p-unit and a w=6u l=0.5u cascode per side    5 uA output branches
CMFB                   Cc = Cr = 100 fF per side                        common-mode error halves each clock
CMFB switches          gates of nmos 1u and pmos 1u at vbn and ctrl,    charge on ctrl cancels
                       dummy nmos 1.1u on ctrl
switches at vcmi       gates of nmos 2u and pmos 2u (top plates,        pmos half off, its overlap charge offsets
and summing nodes      summing nodes, reset)                            that of the nmos
other switches         gates of nmos 2u and pmos 4u                     at refp the pmos alone conducts
Cs2a, Cs2b, Cf2        2, 1 and 8 units of 100 fF per side              a2 = 0.25, a2 c2 = 0.125
=====================  ===============================================  =============================================

Every switch of int2 is a transmission gate (the sub-cell int2_tg, whose
widths are set for each instance). Near vbn, ctrl and vcmi (0.8 to 1.3 V) the
PMOS half is off at every corner, with more than 25 kOhm at 1.3 V and more
than 1 MOhm at 1.1 V against about 1 kOhm for the NMOS (scratch testbench,
schematic, at the four corners), so it carries no signal there. It is drawn
at the width of its NMOS, because an off sg13_hv_nmos and sg13_hv_pmos of
equal width couple the same overlap charge within 7 % (scratch testbench at
tt_3v3_27c, ss_3v0_m40c and ff_3v6_m40c). The PMOS half then takes back the
overlap charge of the NMOS as the gate opens and leaves mainly channel charge,
which an NMOS dummy tracks over the corners. At refp (2.0 V) the roles turn
over: the NMOS reaches 230 kOhm at ss_3v0_m40c, and the 4u PMOS alone carries
the charge with 2.3 to 3.1 kOhm, so the DAC, bottom-plate and output gates
keep the 2u and 4u of int2_tg.

The CMFB refreshes Cr to vcm - vbn in phi1 and places it across Cc in phi2.
ctrl floats with Cc in phi1, so any charge left on it moves the output common
mode by that charge over 2 Cc, and the CMFB switches are arranged to cancel
it. The gates at vbn (x2, x4) and at ctrl (x6, x8) are of equal size and open
on p1 and p2, ahead of the output-side gates on p1d and p2d, so that only
their own charge remains on Cr and ctrl. What x2 and x4 leave on Cr cancels
what x6 and x8 draw from Cr and ctrl as p2 rises. What x6 and x8 release onto
ctrl as p2 falls is taken back by an NMOS dummy on ctrl driven by p2b. ctrl,
with its larger capacitance, takes more than half of the released channel
charge, while the PMOS halves return part of it, so the dummy is 1.1 times one
NMOS half. The 1.2u dummy of the single-NMOS switches left int2 at +3.1 mV at
the end of phi1 against +8.4 mV at the end of phi2 (tt_3v3_27c), and 1.0u
balanced tt_3v3_27c but left +11.3 mV at the end of phi1 at ff_3v6_m40c
(scratch testbench of int2 with bias, clkgen and cmp, schematic).

The common-mode offset that remains comes from the sinks. Their drains sit at
the folding nodes, well below the drain of the bias diode, so the sink needs
ctrl 12 to 16 mV above vbn to carry the tail and load currents (same scratch
testbench). Putting the whole sink on ctrl doubles the CMFB transconductance
and halves this offset against a sink split between vbn and ctrl. int2 draws
20.7 uA at tt_3v3_27c in the same scratch testbench.

The startup testbench prints the common mode of each OTA at the end of phi1
and of phi2. int2's own figures, on the schematic, with ota2_pm from
ota2_loop:

=============  ==============  ==============  ==========
corner         end of phi1     end of phi2     ota2_pm
=============  ==============  ==============  ==========
tt_3v3_27c     +4.0 mV         +8.1 mV         82.0 deg
ss_3v0_105c    +2.6 mV         +6.7 mV         82.3 deg
ss_3v0_m40c    +6.9 mV         +10.9 mV        82.8 deg
ff_3v6_m40c    +5.3 mV         +8.4 mV         82.0 deg
=============  ==============  ==============  ==========

cmp is a StrongARM latch clocked by p1 directly, one skewed inverter per
output, an SR latch of two NOR2 gates and two select gates that drive the
DAC switch gates themselves. It holds 40 transistors, 13 of them in the
StrongARM. Each of them is evaluated at every time point of a whole-modulator
transient, so the logic is cut to what the loop needs.

==============================  ===========  ==============================================
stage                           transistors  sizes and reason
==============================  ===========  ==============================================
StrongARM                       13           tail and pair nmos 4u/0.45u, cross-coupled
                                             nmos and pmos 2u, precharge pmos 1u
reset pull-down and dummy       (in the 13)  nmos 2u/0.45u from sb to dp on rsti, and an
                                             equal one held off on the rb side
skewed inverters                4            pmos 1u/1u, nmos 2u/0.45u, threshold near 0.9 V
NOR2 SR latch with reset        9            pmos 6u in series, nmos 2u, reset nmos 2u on vb
select gates (fbpb, fbnb)       8            p2d pmos 4u, data pmos 4u, series nmos 12u
select drivers (fbp, fbn)       4            pmos 4u, nmos 6u
output inverter (dout)          2            pmos 2u, nmos 1u
==============================  ===========  ==============================================

The StrongARM pulls sb low when x2p is above x2n. Each output drives only the
gate of its own skewed inverter, so both see the same load whatever the latch
holds, and a StrongARM output that hangs near mid-rail leaves its inverter
output low. The inverters set the NOR latch through s and r, and v is 1 after
sb fell. While rsti is high, the reset nmos holds vb low, so the decision is
1, and the reset pull-down beside the cross-coupled nmos of sb makes sb fall
first in every phi1. When rsti falls in phi1, the StrongARM stays latched in
that state until p1 falls, so x2 is first evaluated in the phi1 after a phi2,
never while it is still at zero. The pull-down ends on dp rather than on the
tail node, because the tail node would float near avdd in phi2 at -40 C.

The select gates are NAND2 of p2d and v (fbpb) or vb (fbnb). Their series
nmos of 12u pull 0.4 pF of switch gates and wire down as fast as the 6u of a
driver, and the p2d pmos of 4u lifts it again when p2d falls. The data pmos
only holds the line while p2d is high, since v does not change in phi2. One
driver of nmos 6u and pmos 4u after each gate makes fbp and fbn. The pmos of
the gates and drivers were 16u at first, and their charging current was the
largest step on the supply at the edges of p2d (3.6 mA, 18.1 mV of bounce
through 1 Ohm and 1 nH at ff_3v6_m40c). At 4u the bounce reads 15.1 mV there
(supply_bounce, ff_3v6_m40c), and the chosen select is on within 1.3 to
3.7 ns of p2d and off 11.9 to 13.1 ns before p1 rises (cmp_decide,
ff_3v6_m40c and ss_3v0_105c).

The testbench cmp_decide drives cmp from the clock generator with x2 at
+-1 mV of alternating sign, the int2 output capacitance on each x2 line and
0.4 pF on each select line. The decision time runs from p1 at mid-rail to v
at 90 % (or 10 %) of the supply, and the margin from there to the rise of
p2d. These figures come from one ``signoff sim`` run of cmp_decide at each
corner, on the schematic and without mismatch:

=================  =========  =========  ==========  ===========  ======  =======  =======
corner             decision   margin     select on   select off   wrong   select   current
                                                                  bits    edge
=================  =========  =========  ==========  ===========  ======  =======  =======
tt_3v3_27c         1.79 ns    499.3 ns   2.18 ns     12.57 ns     0       1.59 ns  3.9 uA
ss_3v0_105c        2.67 ns    498.8 ns   3.66 ns     11.85 ns     0       2.66 ns  3.7 uA
ss_3v0_m40c        1.85 ns    499.2 ns   2.87 ns     11.99 ns     0       2.11 ns  3.6 uA
ff_3v6_m40c        1.27 ns    499.6 ns   1.33 ns     13.08 ns     0       0.97 ns  4.0 uA
ss_3v6_m40c        1.70 ns    499.2 ns   2.49 ns     14.56 ns     0       1.89 ns  4.5 uA
ff_3v0_105c        2.08 ns    499.2 ns   2.12 ns     10.85 ns     0       1.50 ns  3.3 uA
ss_bcs_3v0_105c    2.56 ns    498.9 ns   3.03 ns     10.44 ns     0       2.19 ns  3.1 uA
ff_wcs_3v6_m40c    1.33 ns    499.5 ns   1.62 ns     14.95 ns     0       1.18 ns  4.7 uA
=================  =========  =========  ==========  ===========  ======  =======  =======

The select on time runs from p2d at mid-rail to the chosen select (fbp or fbn)
at 90 % of the supply, and the select off time from its fall to 10 % to the
next rise of p1. The select edge is the slowest 10 to 90 % edge of the four
select lines. With
the inputs of the StrongARM swapped (the planted fault cmp_inputs_swapped),
every decision after reset is wrong at dout, fbp and fbn, and cmp_decide
reads 24 wrong bits at each of the four corners.

cmp_decide limits its time step to 50 ns and restarts it short at
breakpoints 20 ns after each clock edge, just before p1 or p2d rises. At
tt_3v3_27c this took 46.7 CPU s (8,290 accepted and 3,128 rejected points)
against 77.0 CPU s (18,567 and 3,144) with the 1 ns step limit over the whole
run that the bench had before, and both read the same figures to within
1 ps and 0.01 %. Most of the points that remain fall in the first 15 ns after
each clock edge and around the rise of p1 and p2d, where the clock generator
and the comparator switch.

clkgen makes each phase from a NAND of the clock (or its inverse) and a
feedback line, and sets both of its delays with current-starved ramps. A ramp
node is precharged to avdd by a PMOS while its input is low and discharged
through an NMOS switch and one n-unit on vbn when the input rises, so its
delay is C (avdd - Vtrip) / 5 uA. The lead ramp (5 fF of cap_cmim and the
parasitics, about 10 fF) makes the delayed phase fall about 7 ns after the
early phase. The non-overlap ramp (25 fF, about 30 fF with parasitics) starts
when the delayed phase falls and enables the other side's NAND about 15 ns
later. Because the current comes from the bench reference and the ramp swing
follows the supply as the trip point does, the non-overlap moves by less than
1 ns over the four corners (clkgen_phases, schematic). A long and narrow
inverter after each ramp limits the crowbar current while the ramp crosses
its threshold. Each phase line has a driver of nmos 4u and pmos 10u for
0.6 pF, and each complement comes one small inverter behind. Before the bias
is up the ramps cannot discharge, so both phases stay low.

bias takes the 5 uA reference into a diode-connected n-unit, filters it with
20 kOhm of rhigh and 2.7 pF into vbn, and builds vbp, vbnc and vbpc in 5 uA
branches. The cascode gates come from replicas on one device of four unit
lengths, which keep 0.17 to 0.21 V above Vdsat over the corners (bias_op,
schematic). vcmi is the gate of a diode-connected nmos w=4u l=5u fed with
10 uA, decoupled by 5.6 pF. It reads 1.07 to 1.19 V over the corners
(bias_op, schematic). The current is set so that vcmi recovers within about a
clock when reset ties the summing nodes, and with them Cf1, to it. The vbcm
replica draws 6.6 uA and has 1.35 pF on its output.

Comparator offset
-----------------

An input offset Vos of the comparator moves the decision threshold from
x2 = 0 to x2 = Vos. With y2 = x2 - Vos the loop reads::

    x1 += a1 (u - v),  y2 += a2 x1 - a2 c2 v,  v = +1 where y2 >= 0

These are the equations of the ideal loop, started from y2 = -Vos. The bit
stream and x1 follow the ideal loop from that start, and the states of the
second integrator are its y2 plus Vos. The comparator decides on y2, so its overdrive, and
with it the decision time, is that of the ideal loop. The finite gain of
OTA2 leaks x2 rather than y2, which adds a DC input of about lambda Vos to the
second integrator, with lambda about 0.1 % (ota2_loop reads a loop gain of 62
to 68 dB). The loop takes it up with a shift of x1 by lambda Vos / a2, under
1 % of Vos, and the density does not move.

The offset is therefore bounded by the swing of the second integrator. From
reset the ideal loop's states reach 0.356 V at +0.7 FS DC and 0.61 V with a
-1 dBFS tone (0.3 kHz, 65536 clocks), which leaves 0.39 V below the 1.0 V of
int2_swing. The comparator is given 100 mV, a quarter of it, and the rest is
kept for the finite gain and settling of OTA2, its common-mode error and the
phi2 kick of the waveform. Because the loop starts from y2 = -Vos rather than
from zero, the shift is not exactly Vos at every clock. With thresholds from
-100 to +100 mV the difference equations kept the states within 0.36 V at DC
inputs up to +-0.7 FS and within 0.71 V with -1 dBFS tones at 0.3, 1 and
1.9 kHz, and left the 256-clock densities at 0 and +-0.7 FS unchanged (a
scratch run of the equations of scripts/loop.tcl with the threshold moved).
The row cmp_offset holds the mean plus and minus three standard deviations of
10 mismatch samples at tt_3v3_27c within +-100 mV. The rows decision_margin
and decision_errors, at +-1 mV, hold the nominal comparator alone.

The testbench cmp_offset runs cmp with the clock generator, the int2 load on
x2 and the DAC select loads. A bench servo integrates the decisions onto x2,
moving it down after a 1 and up after a 0 at a rate of 72 mV/us that falls
by a factor of 0.55 in each clock, so it can reach 120 mV. The offset is the
midpoint between the highest x2 decided 0 and the lowest decided 1 over the
last six of 12 decisions, where the steps fall from about 1.5 mV to 0.08 mV
and the decisions mostly alternate, as they do in the loop. The time step is
limited as in cmp_decide. These are the 10 samples of one ``signoff sim`` run
on the schematic at tt_3v3_27c (mV):

======  ======  ======  ======  ======  ======  ======  ======  ======  ======
1       2       3       4       5       6       7       8       9       10
======  ======  ======  ======  ======  ======  ======  ======  ======  ======
+2.84   +19.20  +14.87  -1.87   -1.93   -4.85   -2.86   -3.07   +15.27  +0.41
======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The mean is +3.8 mV and the standard deviation 9.0 mV, so the three-sigma
range is -23.3 to +30.9 mV against +-100 mV. The brackets between the two
decisions are 0.07 to 0.15 mV wide. Without mismatch the testbench reads
+0.01 mV.

The servo used to start at 30 mV/us and fall by 0.75 in each clock over 21
clocks, with the breakpoint grid of the whole-modulator benches. Run on the
same 10 samples from copies of the run.sp, that deck read every offset
within 0.09 mV of the values above, at 65 to 72 CPU s a sample (about
19,200 accepted and 5,000 rejected points) run with ngspice alone. The
present deck took 40 CPU s on sample 1 in the same way (9,859 accepted and
3,774 rejected points), and 435 CPU s for the 10 samples in ``signoff sim``.

Current budget
--------------

=======  =========
block    at tt
=======  =========
int1     137 uA
int2     20 uA
cmp      10 uA
clkgen   20 uA
bias     38 uA
total    225 uA against 300 uA
=======  =========

int1 draws its tail and both loads, 137.5 uA at tt_3v3_27c and 135.7 to
139.1 uA over the corners, read at the operating point of OTA1 alone on the
schematic, which no bench of the project prints. bias draws 38.0 uA at
tt_3v3_27c in bias_op (schematic), reference included. Both are over their
first allocations of 95 uA and 30 uA, for the cascode current of the kick,
the vbcm replica and the 10 uA of vcmi.

Timing
------

phi1 is clk high and phi2 is clk low. In phi1 the Cs1 bottom plates sample the
input (p1d) with their top plates at vcmi (p1), and the comparator evaluates
x2 from the rise of p1. In phi2 the top plates go to the summing nodes (p2)
and the bottom plates to refp or refn through fbp and fbn, which are p2d gated
with the decision. The non-overlap from p1d falling to p2 rising, and from
p2d to p1, is at least 8 ns at ff_3v6_m40c and at most 25 ns at ss_3v0_105c.
Early phases lead delayed ones by at least 3 ns. The decision must be latched
at least 100 ns before p2d rises, the chosen select (fbp or fbn) must be on
within 5 ns of p2d, and it must be off at least 5 ns before p1 rises, ahead of
the input switches on p1d.

Bit density
-----------

Benches hold rst for 8 clocks and count from its fall. Bit density over 256
clocks is the triangular-weighted (sinc2) mean of the 256 decisions after rst
falls, with dout sampled 750 ns after each clock rise. The plain mean is
printed beside it. In the ideal loop (scripts/loop.tcl) at -0.7, 0 and
+0.7 FS the plain mean misses the input by up to 0.47 % of FS and the
weighted one by 0.0024 %, so only the weighted mean shows circuit error
against the 2 % and 1.5 % limits.
Full scale is 1 V: a density of +1 is +1 V differential.

Model
-----

The real-number model (model/mahsigma.sv) advances one sample a clock and is
run in Icarus through scripts/model.tcl. Each integrator follows

::

    target = p x[n] + s a (input - v)
    x[n+1] = clip(target - residual(distance, tau, SR), swing)

where p = (1 + 1/A) / (1 + (1 + g)/A) and s = 1 / (1 + (1 + g)/A) give the
leak and gain error of an SC integrator with DC gain A and ratio g = Cs/Cf
(g = a1 for int1, a2 + a2 c2 for int2), as in Rosa, Sigma-Delta Converters,
Ch. 3. The residual is that of the slew-then-exponential settling of
"Modelling the non-ideal behaviour of sigma-delta modulators", §4, over the
480 ns half-phase. The distance covered is (1 + k) times the step, because
the bottom-plate step first throws the output the wrong way by k times the
step (kick_v / step_v of int1_step). Seeded Gaussian noise is added at the
input of each integrator, and the comparator decides against an offset with
hysteresis.

The model benches model_sndr and model_match take the parameters of their
corner from the block benches ota1_dc, ota1_loop, int1_step, ota2_loop and
noise (scripts/blocks.tcl), on the netlists that the configuration simulates.
These are simulated once a corner for both model benches, as the CPU budget
below describes.

==================  ==================================================  ===================================
parameter           source                                              note
==================  ==================================================  ===================================
a1, a2, a2 c2       cap_cmim of int1 (Cs1, Cf1) and int2 (Cs2a, Cs2b,   both sides averaged
                    Cf2) in the simulated netlist
A1                  ota1_dc, gain_min_db                                lowest over +-0.7 V per side
tau1                ota1_loop, 1 / (2 pi f_u) of the phi2 loop gain     closed-loop time constant
SR1, k1             int1_step, twice the slower side, kick_v / step_v   rising-side slew (R11)
swing               ota1_dc, the walked range                           for int2 as well, same topology
A2, tau2            ota2_loop, differential phi2 loop gain over beta2   int2 slew is not measured
noise               noise at 105 C, vn_uvrms times sqrt(OSR)            at the input, white in band
hysteresis          2 mV                                                the band that cmp_decide allows
==================  ==================================================  ===================================

The noise bench is run at 105 C at every corner, as its row is, so the model's
thermal term is the worst-case one. Flicker noise is injected as white noise
of the same in-band power. No block bench measures the slew of int2 or its
range, so int2 settles fully in the model and clips at the range of OTA1.
Its errors are shaped by the gain of the first integrator.

The bench model_loop reads a1, a2 and a2 c2 from the simulated netlist in the
same way and runs the model with ideal blocks at -6 dBFS and 1 kHz. It
simulates no transistors, so it costs seconds. The ideal loop reads 100.4 dB
there, and the project's row loop_sqnr asks for 95 dB. A capacitor unit on
the wrong plate makes the loop unstable (the planted fault int2_cs2b_label
gives a2 = 0.3125 and a2 c2 = 0.0625, and the model reads about -4 dB).

CPU budget
----------

The 256-clock transistor run sets the cost of CI. The clean-clone run of
.ci/run at commit 0ea0ebb took 349.7 CPU minutes in `make check` and
46.7 minutes on eight threads (.ci/run's own figures). signoff records no CPU
time for each run, so the table below takes each bench's cost from a
separate run of the same deck with GNU time around `signoff sim` or ngspice,
as the last column says, on the eight-thread machine with zero to eight
other simulations running. A run counts once per corner, input and mismatch
sample that its rows hold. The sum, 339 CPU minutes, falls short of the CI
figure by what the netlists, the layout, the extraction and the tests take
and by the crowding of about 28 simulations on eight cores in CI.

=================  ====  ================  ==============  ===============================================
bench              runs  CPU min per run   CPU min in all  timed at
=================  ====  ================  ==============  ===============================================
model_match        4     66.8              267.3           four corners, 20 records and the block
                                                           benches, signoff sim one corner at a time,
                                                           select pmos at 16u
startup            7     2.1               14.5            16 runs at four corners with samples
offset             30    0.52              15.6            tt_3v3_27c, sample 1, int1 schematic
cmp_offset         10    0.67              6.7             tt_3v3_27c, sample 1
ota1_dc            4     1.3               5.1             tt_3v3_27c, ngspice alone
int1_step          4     0.41              1.6             tt_3v3_27c, ngspice alone
cmp_decide         4     0.78              3.1             tt_3v3_27c
clkgen_phases      4     0.75              3.0             four crossing corners, 0.66 to 0.73
ota1_loop          4     1.0               4.0             four corners, 0.81 to 1.00
ota2_loop          4     0.5               2.0             four crossing corners, 0.33 to 0.49
mod_idd            1     1.8               1.8             four corners in one signoff sim, 7.4 in all
supply_bounce      4     1.5               6.0             four corners, scratch copies 1.3 to 1.7
noise              4     0.1               0.4             tt_3v3_27c at 105 C
bias_op            4     0.04              0.2             four crossing corners
model_sndr         4     0.8               3.2             tt_3v3_27c, model part alone; its block
                                                           benches are counted in model_match
model_loop         1     0.09              0.1             tt_3v3_27c, one signoff sim
fault (int1)       4     0.41              1.8             int1_step at every corner, rebuild 0.2
fault (int2)       1     0.09              0.1             model_loop
fault (cmp)        4     0.7               2.8             cmp_decide at every corner
total                                      about 339
=================  ====  ================  ==============  ===============================================

mod_dc is no longer part of CI. model_match prints the figures of its five
records for the density, swing and waveform rows, so every operating point
of the whole modulator is simulated once.

Each 256-clock record was profiled from a copy of the run.sp that signoff
writes for mod_dc, with ``rusage all`` after its tran line, under GNU time.
Time points, iterations and rejected points do not depend on the load of the
machine. The CPU times were taken with five to ten other simulations on the
eight cores, so they are upper bounds for a run alone.

The rows of ota1_dc, int1_step and offset come from copies of the run.sp that
``signoff sim`` writes, with int1 extracted (offset: the int1 schematic), run
with ngspice alone under GNU time at a load of five to eight on eight
threads. The same copies of the decks before the clock was started late gave
the figures below. The total is the sum of the rows.

=============================  ===========  ==========  =====  ===========  ==========  =====
bench, tt_3v3_27c              points       iterations  CPU s  points       iterations  CPU s
                               before       before      before after        after       after
=============================  ===========  ==========  =====  ===========  ==========  =====
ota1_dc                        32,752       102,551     111.2  24,125       78,545      76.4
int1_step                      16,046       45,113      76.5   6,959        21,376      24.7
offset, sample 1               7,260        23,841      48.0   6,462        21,538      31.3
=============================  ===========  ==========  =====  ===========  ==========  =====

Before, offset ran the extracted int1 with four clocks of reset, and after,
the int1 schematic with three.

Each whole-modulator record drives avdd at the pins from the bench supply,
without the 1 Ohm of the earlier decks. The bounce through a bond wire is the
row of supply_bounce, and the wire's ringing (or the 0.1 ns pole of 1 Ohm
into the top's 100 pF) would set the time step of the whole record. The
breakpoint grid of bench/timestep_grid.inc stays, because the ramps of
clkgen need it in every clock (doc/failures.rst, Cost of the record with the
supply at the pins).

One record was run under GNU time from a copy of the deck that model_match
writes, with ``rusage all`` after its tran line, the two records side by
side on the eight-core machine with nothing else running. The before columns
are the deck of commit a9abe81 (1 Ohm supply, comparator of 69 transistors),
the after columns the present one (pins driven directly, comparator of 40
transistors with its select pmos of 4u). In the sign-off of the five inputs
at four corners (``signoff sim`` of model_match, one corner at a time, five
records side by side, select pmos still at 16u) the 20 records and the
block benches took 267.3 CPU minutes, about 12.7 a record, and every record
completed.

=========================  ===============  ===============  ===============  ===============
record (int1 extracted)    tt_3v3_27c       tt_3v3_27c       ss_3v0_m40c      ss_3v0_m40c
                           +0.7 FS, before  +0.7 FS, after   0 FS, before     0 FS, after
=========================  ===============  ===============  ===============  ===============
CPU time                   13.2 min         12.2 min         12.8 min         12.5 min
circuit equations          2114             1910             2114             1910
time points                165,593          158,152          163,775          156,966
of them rejected           21,403           18,660           21,254           18,883
accepted points a clock    539              521              533              516
Newton iterations          536,641          508,009          537,813          510,088
iterations a point         3.24             3.21             3.28             3.25
device load                76 %             78 %             76 %             78 %
LU factorisation           17 %             14 %             17 %             14 %
=========================  ===============  ===============  ===============  ===============

The first 32 decisions after reset at tt_3v3_27c were compared with 43.5 us
of the deck of commit 6ba41f3 (1 Ohm supply, comparator of 69 transistors).
At -0.7 and +0.7 FS they are the same bits, with x2 before each clock rise
within 0.03 and 0.14 mV. At 0 FS the loop brings x2 to zero every fourth
clock (-125, -62.5, +62.5 and 0 mV), where the comparator's own offset of a
few tens of microvolts decides. There the comparator of 69 transistors
decided -1 at -0.01 mV and the present one +1 at -0.03 mV, so the two
bitstreams run the same four-clock pattern from a different start. The
density error at 0 FS reads 0.0000 % at every corner in the present records
(model_match). The present comparator with the
1 Ohm supply made the same bits as with the pins driven directly.

In the clean-clone sign-off run int2_swing read 0.3557 V (ff_3v6_m40c,
+0.7 FS) against 0.3708 V at commit a9abe81 and 0.3710 V in the model_match
run with the select pmos at 16u, both at ss_3v0_m40c, -0.7 FS. The two
records at ss_3v0_m40c, -0.7 FS, with 16u and with 4u agree within 0.52 mV in
x2 over the first 100 clocks and first differ in bit 141, a near tie. After
it the record with 16u reaches -0.371 V at clock 146, while the one with 4u
stays within 0.255 V of zero at every clock end of that record. The largest
state of one record depends on the pattern that the record happens to run,
so the swing rows are read over the five inputs of model_match at each
corner. int1_swing, wave_headroom and int1_side_swing moved by about 1 mV
or less.

The window profile below counts the accepted points of the first 30.5 us of
the same deck after the first clock rise that follows reset (18 clocks), by
time after each clock edge (scripts/profile.tcl). The nodes named are those
whose summed voltage change is largest in each window, from a run that saved
every node over four edges from 20.5 us at tt_3v3_27c. The last column is
the diagnostic with clkgen's phases replaced by pulse sources at its tt
timing (1 ns edges through 200 Ohm) and no grid, which the product never
uses.

==============  =============  =============  ============  ==================================================
window after    tt_3v3_27c     ss_3v0_m40c    phase         nodes that move most
each edge       +0.7 FS        0 FS           sources
                rise / fall    rise / fall    rise / fall
==============  =============  =============  ============  ==================================================
0 to 5 ns       39.9 / 45.1    40.0 / 44.0    26 / 34       clock input, NAND core of clkgen (n1b), p1 and its
                                                            drivers, StrongARM (s, sb, dn)
5 to 10 ns      47.1 / 37.0    50.1 / 37.0    2 / 3         lead ramps into their inverters (ly1, ly2), p1d,
                                                            p2d and their complements, select lines fbp, fbpb
10 to 20 ns     34.9 / 35.0    31.9 / 32.0    37 / 25       non-overlap ramps nr1 and nr2 falling
20 to 30 ns     74.4 / 76.4    74.2 / 77.0    46 / 49       fb1 and fb2 as the ramps cross, lead ramps
                                                            lr1 and lr2 reset, the next phase rises
30 to 50 ns     28.2 / 28.1    28.4 / 28.7    7 / 7         non-overlap ramps recharging
50 to 100 ns    11.3 / 11.7    11.5 / 11.6    3 / 5         integrator outputs settling
100 to 500 ns   20.1 / 20.3    20.1 / 20.1    9 / 9         none above 20 mV
points a clock  509.5          506.6          about 260
==============  =============  =============  ============  ==================================================

The clock generator's ramps and the grid that they need make up about half
of the points. The rest of the circuit alone, with phase sources and no
grid, needs about 260 points a clock, which would put a record near 5 CPU
minutes. Every Newton failure ends a run, because the OSDI devices restart a
shorter step from the failed iterate, and a ramp that crosses the threshold
of a gate while the step is long is where the runs without the grid
stopped.

The changes tried against this cost were compared on the first 30.5 us of
the same deck at tt_3v3_27c, +0.7 FS, and then at the other corners. They are
recorded with their stops in doc/failures.rst.

===============================================  ===========  ==========  =====  ==========================================
deck                                             time points  iterations  CPU s  outcome
===============================================  ===========  ==========  =====  ==========================================
landed at a9abe81 (ramp clkgen, grid, 1 Ohm)     21,931       66,857      100    completed
KLU                                              21,933       66,862      87     records at ss_3v0_m40c, +-0.35 FS stopped
KLU, grid without its tail                       20,030       62,659             -0.35 FS at ss_3v0_m40c stopped
KLU, grid without its tail, 50 ns step limit     19,388       61,393             0 FS at ss_3v0_m40c stopped
no grid                                                                          stopped at 1.73 us
supply-ramp grid alone                                                           stopped at 4.02 us
inverter-chain clkgen, no grid                   14,129       55,398      88     stopped at ss_3v0_105c and ff_3v6_m40c
chain clkgen, smooth step limit                  19,365       64,813      113    stopped at ff_3v6_m40c
comparator of 40 transistors, 1 Ohm              21,508       64,948             completed
pins driven directly (kept)                      19,381       64,499             completed, 19,261 at ss_3v0_m40c, 0 FS
pins driven directly, grid in the ramp windows   18,039                          completed, 17,830 at ss_3v0_m40c, 0 FS
pins driven directly, no grid                                                    stopped at 1.717 us
pins driven directly, grid to 11.5 us                                            stopped at 12.018 us
phase sources, grid (diagnostic)                 20,474       55,336      60     completed
phase sources, no grid, 1 Ohm (diagnostic)       9,285        30,537      35     completed; ff_3v6_m40c +0.35 FS stopped
phase sources, no grid, 1 Ohm and 1 nH           28,296                          completed
phase sources, no grid, pins driven directly     8,243        32,047             completed
===============================================  ===========  ==========  =====  ==========================================

CPU seconds are left out where the runs shared the machine with more than
eight others.

The comparator of 40 transistors was compared with the previous one of 69 on
the same 30.5 us piece, with the ramp clock generator and the breakpoint
grid. Both runs shared the machine with about eight other simulations, so
their CPU times are upper bounds:

===========  =========  ===========  ========  ==========  =====
comparator   equations  time points  rejected  iterations  CPU s
===========  =========  ===========  ========  ==========  =====
69 devices   2130       21,928       2,260     66,853      218
40 devices   1911       21,508       2,068     64,948      205
===========  =========  ===========  ========  ==========  =====

Both made the same 19 decisions after reset fell, and the states of both
integrators at each clock edge agree within 0.1 mV. The smaller comparator
saves about 3 % of the iterations and 6 % of the CPU time, because the
time points are set by the clock generator and the grid.

model_sndr and model_match were timed with ``signoff sim`` at one corner,
on the extracted int1. model_match ran beside three mod_dc runs on eight threads, and
each of its transistor runs took about 18 CPU minutes instead of 14, as runs
that share the machine's cores and caches run slower. Its row is the 97.6 CPU
minutes of that run less the 4.7 that its block benches then took, and was not
timed again.

The block benches behind the model parameters (ota1_dc, ota1_loop, int1_step,
ota2_loop and noise) are simulated once a corner and run, for model_sndr and
model_match together. The model bench that first creates the folder
blocks/CORNER_KEY in the run's output folder (build/signoff/mahsigma/blocks,
beside spec) runs them there and writes their figures to figures.txt. The
other waits for that file and reads it. The key is a CRC of the corner, of the
header and netlist that signoff wrote for the bench, and of the block decks and
scripts. Comment lines are left out because signoff names the bench in one, and
benches with different netlists never share a folder. signoff empties the
output folder at the start of every run, so no figures carry over from an
earlier run. A reader fails when the owner failed, when the owner's process
ended without figures, when the folder has had no owner for a minute, and when
figures.txt is garbled, lacks a bench or was made from other inputs
(tests/blocks.test). Outside the spec folder of a run, a model bench keeps its
block benches in a folder of its own. The rows of the block benches themselves
(ota1_dc and the others at every corner) are still simulated separately,
because signoff shares no results between its benches.

The model part of model_sndr runs 24 tones and two budget runs of 65536 clocks.
At tt_3v3_27c with the parameters of that corner, the old and the new scripts
were run side by side twice. The old ones took 108.6 and 130.3 CPU s, the new
ones 47.3 and 64.0 CPU s, and both printed the same figures and wrote the same
levels.txt and spectrum.txt. Two changes make the difference:

- The testbench writes only the decisions where the states are not needed
  (model::run with states set to 0), so vvp and the reader do less each clock.
- spectrum::sndr transforms only the bins up to the band edge. The record is
  split into 256 decimated phases, each pair of phases goes through one
  256-point FFT as its real and imaginary parts, and the phases are combined
  with their twiddle factors for each bin. The bins agree with the whole
  2^16-point FFT within 1e-12 of the largest bin. The Hann weights and twiddle
  factors are kept for each record length.

The whole of model_sndr at tt_3v3_27c, block benches included, took 537.9 CPU s
before and 362.2 CPU s after, each run alone with ``signoff sim`` on a machine
that held four to nine other simulations, so the block benches took about 315
to 430 CPU s of it. In a copy of the project whose mod_dc record was cut to
3 us at one input, ``signoff sim`` of model_sndr and model_match together at
tt_3v3_27c ran the block benches once, in model_match, and model_sndr read
them and printed the same figures. The full model_match was not run.

The whole `make check` of .ci/run on a clean clone with an empty HOME took
349.7 CPU minutes and 46.7 minutes on eight threads at commit 0ea0ebb,
against 767.6 and 105.4 at commit a9abe81, mostly because CI holds 20
whole-modulator records instead of 32. It stays above the 200 CPU minutes
that CI on two cores allows. The 20 records make up about 250 CPU minutes of
it, and the attempts at their cost are recorded in doc/failures.rst. In the
sign-off run the whole-modulator records of model_match took 38 to 41
minutes of wall time each, all 20 side by side with the other benches on the
eight cores, against a limit of 60 minutes for the bench.

The model part of model_sndr at tt_3v3_27c read 94.40 dB in that run against
93.81 dB at commit 6ba41f3. The block benches read the same figures within
0.5 % except int1_step, whose slew fell from 18.505 to 18.431 V/us and whose
kick rose from 0.8661 to 0.8671 after the supply and reference current were
ramped together, and ota2_loop, whose phi1 figures moved with the
comparator's input load while its phi2 figures, which give A2 and tau2, did
not. With those two parameters the
best of the 24 tones moved from 1785 Hz (93.81 dB) to 992 Hz (94.40 dB).
