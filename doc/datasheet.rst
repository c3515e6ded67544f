mahsigma datasheet
==================

mahsigma is a second-order, single-bit, switched-capacitor delta-sigma
modulator for the housekeeping channel of optical-link transceivers. It
digitizes a differential voltage of up to +-1 V around 1.5 V in a 1.95 kHz
band and delivers a 1 MHz bitstream for a decimation filter on the same die.
It is built on IHP SG13G2 with the 3.3 V sg13_hv devices and runs from one
supply of 3.0 to 3.6 V over a junction temperature of -40 to 105 C.

The loop is a cascade of two delaying switched-capacitor integrators with
feedback from one comparator into both (CIFB), with a1 = b1 = 0.25,
a2 = 0.25 and a2 c2 = 0.125, which give the noise transfer function
(1 - z^-1)^2. The first integrator uses a PMOS-input folded-cascode OTA with
switched-capacitor common-mode feedback, the second the same OTA at a fifth of
its current, and the comparator is a StrongARM latch with an SR latch. A
non-overlapping two-phase clock generator and a bias block fed from a 5 uA
reference complete the IP. doc/design.rst gives the sizing and its budgets.

::

     inp,inn --> int1 --x1--> int2 --x2--> cmp --> dout
                  ^            ^            |
                  +---- fbp/fbn (DAC select, v[n]) <--+
     clk, rst --> clkgen -- p1,p1d,p2,p2d (+ complements), rsti --> int1, int2, cmp
     ibias -----> bias ---- OTA gate biases, vcmi --> int1, int2

Pins
----

==========  =========  ==============================  ===================================================
pin         direction  level                           function
==========  =========  ==============================  ===================================================
avdd, avss  supply     3.0 to 3.6 V, 0 V               the one supply
inp, inn    input      vcm +- 0.5 V                    signal, full scale +-1 V differential
refp, refn  input      2.0 V, 1.0 V                    DAC reference, +-1 V differential
vcm         input      1.5 V                           common mode of inputs, references and OTA outputs
ibias       input      5 uA into the pin               bias reference
clk         input      0 to avdd, 1 MHz, 50 %          sampling clock, phi1 while high
rst         input      0 to avdd, active high          clears both integrators, forces the decision to +1
dout        output     0 to avdd                       bitstream, 1 where the loop feeds back +1 V
==========  =========  ==============================  ===================================================

A density of +1 is +1 V differential at the input. rst must be held for at
least 8 clocks after the supply is up and must fall while clk is high, and
the bitstream is valid from the first clock rise after rst falls. rsti
follows rst in any phase, so a fall while clk is low lets the next rise of p1
decide on the few microvolts that int2 keeps from its reset, and the first
bit then follows the comparator's offset rather than the input. The benches
that hold the whole modulator release rst while clk is high. dout is stable
from 750 ns after each rise of clk until the next rise.

Operating conditions
--------------------

=====================================  ====================================
condition                              value
=====================================  ====================================
supply avdd                            3.0 to 3.6 V
junction temperature                   -40 to 105 C
clock                                  1 MHz, 50 % duty, edges of 2 ns
input and reference source impedance   1 kOhm or less
bias reference                         5 uA into ibias
dout load                              a flip-flop input and about 50 fF
=====================================  ====================================

Every figure below was taken with these conditions. The IP holds its own
supply decoupling, about 100 pF of MIM capacitance (16 cap_cmim units,
0.067 mm2) between avdd and avss, and needs none at its pins. Through 1 Ohm
and 1 nH of bond wire the supply bounces by at most 20 mV peak to peak while
the clock runs (row supply_bounce).

Characteristics
---------------

The table below holds every row of the specification and of the project's
own, with its limit and the worst figure at each corner over the inputs and
samples that the row covers. It is written by ``make datasheet`` from the
values of the sign-off run (`signoff run signoff/mahsigma.toml` and
`signoff run signoff/int1.toml`, run by .ci/run on a clean clone at commit
0ea0ebb). The mismatch rows (offset, cmp_offset and cm_startup_mismatch) are
given at tt_3v3_27c in the text, because the table reads a single value per
corner: offset -1.957 to +1.506 mV as the mean minus and plus three sigma
over 30 samples on the int1 schematic, cmp_offset -23.3 to +31.0 mV over
10 samples against +-100 mV, and cm_startup_mismatch 11.8 mV. The view column says what was simulated. In the models
configuration int1 is the netlist that Magic extracts from its layout
(capacitance only, parallel pieces merged), and int2, cmp, clkgen and bias are
their schematics with estimated wire loads. The noise row is defined on the
schematic of int1, and signoff/int1.toml judges the drawn int1 alone. The
sndr row is a figure of the model with the block parameters of its corner,
and model_match compares the model with the transistor modulator.

.. include:: datasheet_rows.rst

Every row is met at every corner that it covers. The stretch row offset
reads the 30 mismatch samples on the int1 schematic, on which the
specification defines it, after three clocks of reset, and every sample
prints a figure.

Model
-----

The real-number model (model/mahsigma.sv, one sample a clock) takes its
parameters at each corner from the block benches that are run there once for
model_sndr and model_match, on the netlists above, and its loop coefficients
from the capacitors of those netlists. doc/design.rst gives its equations.
The parameters of the sign-off run were:

=========================  ==========  ===========  ===========  ===========  ==========================================
parameter                  tt_3v3_27c  ss_3v0_105c  ss_3v0_m40c  ff_3v6_m40c  from
=========================  ==========  ===========  ===========  ===========  ==========================================
a1                         0.25        0.25         0.25         0.25         cap_cmim of int1 (extracted), Cs1 / Cf1
a2                         0.25        0.25         0.25         0.25         cap_cmim of int2, Cs2a / Cf2
a2 c2                      0.125       0.125        0.125        0.125        cap_cmim of int2, Cs2b / Cf2
A1 (dB)                    75.84       74.13        76.26        76.72        ota1_dc, lowest over +-0.7 V per side
tau1 (ns)                  14.01       17.18        12.49        11.72        ota1_loop, phi2 crossover
SR1, differential (V/us)   18.43       16.65        17.74        20.31        int1_step, twice the slower side
kick k1                    0.867       0.893        0.908        0.811        int1_step, kick_v / step_v
swing, both (V)            1.399       1.399        1.399        1.399        ota1_dc, walked range
A2 (dB)                    67.63       66.62        68.37        68.60        ota2_loop, phi2 loop gain over beta2
tau2 (ns)                  11.72       15.23        11.53        9.12         ota2_loop, phi2 crossover
input noise (uV a sample)  180.9       177.4        177.4        185.5        noise at 105 C, times sqrt(256)
hysteresis (mV)            2           2            2            2            the band that cmp_decide allows
=========================  ==========  ===========  ===========  ===========  ==========================================

The slew of int2 and its output range are not measured by any block bench, so
int2 settles fully in the model and clips at the range of OTA1, which has the
same topology. The comparator's offset is left at zero, because it shifts
only the states of the second integrator (doc/design.rst, Comparator offset).

Noise and SNDR budget
---------------------

All noise terms are input-referred, in the band 10 Hz to 1.95 kHz, and
estimated from .noise in each phase of the noise bench at 105 C on the
schematic of int1, because ngspice has no periodic noise analysis. The model
takes their total as white noise at its input. The SNDR terms are those of
the model at the tone and level of its peak at each corner: the ideal loop
alone (quantization), every block term but noise (quantization, leakage,
settling and clipping), and everything.

=======================================  ==========  ==========  ===========  ===========  ===========
term                                     allocation  tt_3v3_27c  ss_3v0_105c  ss_3v0_m40c  ff_3v6_m40c
=======================================  ==========  ==========  ===========  ===========  ===========
phi1 sampling, 2 kT / (OSR Cs1) (uVrms)  5.8         5.82        5.56         5.56         6.12
phi2 switches and OTA1 thermal (uVrms)   8.2         7.23        6.92         6.92         7.57
OTA1 flicker (uVrms)                     6           5.72        5.92         5.92         5.53
int2, comparator, references (uVrms)     3           3           3            3            3
total at 105 C (uVrms)                   12.1        11.31       11.09        11.09        11.59
ideal loop, SQNR (dB)                    97 to 101   97.92       100.39       100.39       100.39
every block term but noise, SNDR (dB)                101.31      100.28       98.43        98.14
model, SNDR (dB)                         >= 88       94.40       95.16        94.98        94.77
tone and level of the peak                           992 Hz,     1785 Hz,     1785 Hz,     1785 Hz,
                                                     -1 dBFS     -1 dBFS      -1 dBFS      -1 dBFS
=======================================  ==========  ==========  ===========  ===========  ===========

The last noise term is not simulated and stands at its allocation. The two
ss corners share their noise figures because the noise bench runs at 105 C
and 3.0 V at both. Thermal noise sets the peak SNDR at every corner, 3.5 to
5.6 dB below the ideal loop at the same tone. Leakage, settling and clipping
together move the SNDR without noise by -2.3 to +3.4 dB from that of the
ideal loop, because the noise-free figures of a single tone follow the
pattern of the bitstream, which every parameter moves. The model takes OTA1's gain as one value, the lowest over
its swing, so its only distortion comes from slew and clipping. The gain
changes little across the swing (ota1_dc: 74.1 to 76.7 dB at its lowest,
76.3 to 77.7 dB at mid swing), and that change is not modelled as a
nonlinearity, so the distortion that it would add is not in these figures.

Plots
-----

The plots are drawn by ``make plots`` (scripts/plots.tcl with gnuplot) from
the run folders of the same sign-off run.

Output spectrum of the model at its peak SNDR at tt_3v3_27c, 2^16 clocks,
Hann window:

.. image:: spectrum_peak.png

SNDR of the model against input level at each corner, at the tone nearest
1 kHz (model_sndr):

.. image:: sndr_levels.png

Full-scale step of the first integrator in phi2 at each corner, with the
error against the 50 uV band (int1_step, int1 extracted):

.. image:: int1_step.png

Loop gain of OTA1 in phi1 and phi2 at tt_3v3_27c, by Middlebrook's double
injection (ota1_loop, int1 extracted):

.. image:: ota1_loop.png

Layout of int1 (layout/int1.tcl):

.. image:: int1_layout.png

Range and overload
------------------

``make model-long`` (scripts/model_long.tcl) runs the model outside CI with
the parameters that model_sndr kept at each corner in the sign-off run at
commit 90348e8. Its results are in build/model_long/summary.txt.

Over 2^18 clocks the same three tones at -8 to -1 dBFS give these peaks:

============  ==========  ============  =========
corner        peak SNDR   level         tone
============  ==========  ============  =========
tt_3v3_27c    93.96 dB    -1 dBFS       1003 Hz
ss_3v0_105c   94.23 dB    -1 dBFS       1003 Hz
ss_3v0_m40c   94.02 dB    -1 dBFS       1003 Hz
ff_3v6_m40c   93.85 dB    -1 dBFS       1003 Hz
============  ==========  ============  =========

The largest stable DC input was searched at tt_3v3_27c in steps of 0.01 FS,
each over 2^14 clocks, for a weighted density within 0.1 % of FS with neither
state at its swing of 1.40 V. The loop holds up to 0.91 FS, and at 0.92 FS
the second integrator reaches its swing. The largest state of the second
integrator passes 1.0 V, the limit of int2_swing, at 0.89 FS (1.07 V), so
inputs of up to +-0.88 FS keep every state inside the swing rows. Full-scale
inputs beyond that are outside the operating range.

Overload recovery was run on the model at tt_3v3_27c: 1.2 FS for 1024
clocks, which drives both states into their swing, then 0.5 FS. Both states
were back within 10 % of the peaks of an undisturbed 0.5 FS run (0.687 V and
0.235 V) 32 clocks after the step and stayed there for the rest of the
4096-clock record. The margin is needed because, with noise, the pattern of
one input reaches a little past its own earlier peaks later in a record.
The 32 clocks are the model's figure alone. The model clips both states at
1.40 V, while in the circuit the OTA outputs go to the rails in an overload,
so there is more to unwind. A whole-modulator transient on transistors at
tt_3v3_27c, run once outside the benches of ``make check``, found the states
still outside those bounds 32 clocks after the step: on transistors they take
longer to return. The loop returns without a reset.
