Crossings
=========

The four corners of the specification pair slow devices with low supply and
fast devices with high supply. The crossings run the other pairings once,
outside CI, with ``make crossings``. It runs each block's shortest bench and
two 256-clock mod_dc runs at each crossing corner, one run at a time, through
crossings/crossings.toml, which adds these corners to the models
configuration.

==================  =======  ======  ======  ==================================
corner              devices  supply  temp    resistors and capacitors
==================  =======  ======  ======  ==================================
ss_3v6_m40c         ss       3.6 V   -40 C   wcs
ff_3v0_105c         ff       3.0 V   105 C   bcs
ss_bcs_3v0_105c     ss       3.0 V   105 C   bcs
ff_wcs_3v6_m40c     ff       3.6 V   -40 C   wcs
==================  =======  ======  ======  ==================================

Every figure below comes from one ``make crossings`` run on the schematic
netlists, with int1 as drawn in its schematic (wells of the input pair on
avdd) and with its estimated wire loads, before the extracted layout was
named in the models configuration. The four comparator rows are the
exception. They come from one ``signoff sim`` run of cmp_decide at each
crossing corner with the comparator of 40 transistors and its select pmos of
4u, which replaced the one of that run. Mismatch is left out (``--samples 0``).
Every run completed, and every row held at every crossing corner, so no
crossing case needed a mend or a row of its own.

Block benches
-------------

=========================  ========  ===========  ===========  ===============  ===============
row (bench)                limit     ss_3v6_m40c  ff_3v0_105c  ss_bcs_3v0_105c  ff_wcs_3v6_m40c
=========================  ========  ===========  ===========  ===============  ===============
nonoverlap_min (clkgen)    >= 8 ns   16.65 ns     12.91 ns     13.13 ns         16.49 ns
nonoverlap_max (clkgen)    <= 25 ns  16.66 ns     12.91 ns     13.13 ns         16.50 ns
phase_lead (clkgen)        >= 3 ns   7.64 ns      7.07 ns      7.01 ns          7.82 ns
complement_skew (clkgen)   <= 1 ns   0.24 ns      0.28 ns      0.38 ns          0.16 ns
phase_overlap (clkgen)     <= 0.3 V  0.006 V      0.006 V      0.007 V          0.005 V
decision_margin (cmp)      >= 100    499.2 ns     499.2 ns     498.9 ns         499.5 ns
select_on (cmp)            <= 5 ns   2.49 ns      2.12 ns      3.03 ns          1.62 ns
select_off (cmp)           >= 5 ns   14.56 ns     10.85 ns     10.44 ns         14.95 ns
decision_errors (cmp)      0         0            0            0                0
vcmi_range (bias_op)       0.9-1.3   1.186 V      1.067 V      1.186 V          1.070 V
int1_settling (int1_step)  <= 250    110.7 ns     117.5 ns     121.5 ns         107.9 ns
ota1_gain (ota1_dc)        >= 60     76.1 dB      75.0 dB      74.2 dB          76.7 dB
ota2_pm (ota2_loop)        >= 60     82.7 deg     81.6 deg     82.0 deg         82.3 deg
cm_startup (startup)       <= 50     13.6 mV      14.3 mV      11.1 mV          16.7 mV
=========================  ========  ===========  ===========  ===============  ===============

The startup runs also read the input common mode of OTA1 and the headroom of
its tail. The input common mode stays within 1.03 to 1.23 V, and the tail
keeps at least 0.76 V across it (ss_bcs_3v0_105c), well above its
saturation voltage.

Whole modulator
---------------

mod_dc ran at -0.35 FS and +0.7 FS at each crossing corner. Every run
completed all 256 clocks with no time-step failure.

=================  =====  ==================  =========  =========  =============  ============
corner             input  density error (FS)  int1 peak  int2 peak  wave headroom  CPU
=================  =====  ==================  =========  =========  =============  ============
ss_3v6_m40c        -0.35  0.0170 %            0.570 V    0.192 V    1.133 V        14.6 min
ss_3v6_m40c        +0.7   0.0097 %            0.775 V    0.356 V    1.086 V        13.4 min
ff_3v0_105c        -0.35  0.0048 %            0.573 V    0.198 V    1.109 V        13.1 min
ff_3v0_105c        +0.7   0.0024 %            0.775 V    0.355 V    1.061 V        11.8 min
ss_bcs_3v0_105c    -0.35  0.0073 %            0.563 V    0.193 V    1.123 V        12.8 min
ss_bcs_3v0_105c    +0.7   0.0097 %            0.775 V    0.355 V    1.067 V        11.7 min
ff_wcs_3v6_m40c    -0.35  0.0073 %            0.562 V    0.185 V    1.144 V        15.2 min
ff_wcs_3v6_m40c    +0.7   0.0024 %            0.775 V    0.356 V    1.083 V        13.3 min
=================  =====  ==================  =========  =========  =============  ============

The limits are those of the corner rows: density error at most 2 % of FS,
settled states at most 1.0 V, and at least 0.5 V from either rail. The CPU
times were taken with GNU time while up to seven other simulations shared
the machine.


Whole input range
-----------------

``make range`` runs mod_dc at every input from -0.8 to +0.8 FS in steps of
0.1 FS at the four corners of the specification and the four crossing
corners, 136 records in one ``signoff sim`` of crossings/crossings.toml, and
writes their table to build/range.rst (scripts/range.tcl). A run that stops
keeps its row with the time of the stop.

It was run once at the four corners of the specification only, for the 14
inputs that model_match does not run (``make range`` with RANGE_CORNERS set
to the four corners and RANGE_INPUTS without -0.7, 0 and +0.7 FS), eight
records at a time, int1 extracted, at commit 0ea0ebb. The inputs of
model_match (-0.7, -0.35, 0, +0.35 and +0.7 FS) are in the sign-off run. The
four crossing corners were not run, because at about 12 CPU minutes a record
their 68 records did not fit beside the sign-off run. Of the 56 records 55
completed and met every limit, with the density error at most 0.0388 % of FS
(ss_3v0_105c, +0.8 FS), int1 at most 0.850 V, int2 at most 0.562 V and the
waveforms at least 1.054 V from either rail. The record at ss_3v0_m40c, +0.8
FS stopped at 3.03 us, in the bias start-up (doc/failures.rst, Stop at
ss_3v0_m40c, +0.8 FS in the input sweep). The limits are those of the corner
rows: density error at most 2 % of FS, settled states at most 1.0 V, and at
least 0.5 V from either rail. The table below is the build/range.rst of that
run.

=================  ======  ==================  =========  =========  =============
corner             input   density error (FS)  int1 peak  int2 peak  wave headroom
=================  ======  ==================  =========  =========  =============
ff_3v6_m40c        -0.80   0.0145 %            0.700 V    0.312 V    1.145 V
ff_3v6_m40c        -0.60   0.0073 %            0.500 V    0.131 V    1.231 V
ff_3v6_m40c        -0.50   0.0000 %            0.500 V    0.140 V    1.223 V
ff_3v6_m40c        -0.40   0.0194 %            0.600 V    0.212 V    1.164 V
ff_3v6_m40c        -0.30   0.0097 %            0.549 V    0.193 V    1.181 V
ff_3v6_m40c        -0.20   0.0097 %            0.400 V    0.125 V    1.246 V
ff_3v6_m40c        -0.10   0.0048 %            0.401 V    0.150 V    1.237 V
ff_3v6_m40c        +0.10   0.0073 %            0.398 V    0.148 V    1.240 V
ff_3v6_m40c        +0.20   0.0024 %            0.400 V    0.148 V    1.246 V
ff_3v6_m40c        +0.30   0.0097 %            0.548 V    0.190 V    1.183 V
ff_3v6_m40c        +0.40   0.0048 %            0.600 V    0.211 V    1.166 V
ff_3v6_m40c        +0.50   0.0000 %            0.625 V    0.215 V    1.161 V
ff_3v6_m40c        +0.60   0.0194 %            0.700 V    0.250 V    1.131 V
ff_3v6_m40c        +0.80   0.0145 %            0.850 V    0.562 V    1.070 V
ss_3v0_105c        -0.80   0.0145 %            0.700 V    0.311 V    1.129 V
ss_3v0_105c        -0.60   0.0194 %            0.598 V    0.196 V    1.161 V
ss_3v0_105c        -0.50   0.0000 %            0.500 V    0.155 V    1.201 V
ss_3v0_105c        -0.40   0.0170 %            0.600 V    0.212 V    1.141 V
ss_3v0_105c        -0.30   0.0097 %            0.525 V    0.181 V    1.169 V
ss_3v0_105c        -0.20   0.0024 %            0.300 V    0.125 V    1.271 V
ss_3v0_105c        -0.10   0.0073 %            0.375 V    0.139 V    1.223 V
ss_3v0_105c        +0.10   0.0073 %            0.375 V    0.141 V    1.223 V
ss_3v0_105c        +0.20   0.0024 %            0.400 V    0.125 V    1.221 V
ss_3v0_105c        +0.30   0.0097 %            0.525 V    0.181 V    1.169 V
ss_3v0_105c        +0.40   0.0048 %            0.600 V    0.211 V    1.141 V
ss_3v0_105c        +0.50   0.0121 %            0.625 V    0.187 V    1.138 V
ss_3v0_105c        +0.60   0.0194 %            0.700 V    0.250 V    1.110 V
ss_3v0_105c        +0.80   0.0388 %            0.850 V    0.561 V    1.054 V
ss_3v0_m40c        -0.80   0.0024 %            0.700 V    0.311 V    1.129 V
ss_3v0_m40c        -0.60   0.0194 %            0.598 V    0.197 V    1.163 V
ss_3v0_m40c        -0.50   0.0000 %            0.500 V    0.155 V    1.203 V
ss_3v0_m40c        -0.40   0.0048 %            0.600 V    0.212 V    1.144 V
ss_3v0_m40c        -0.30   0.0097 %            0.549 V    0.191 V    1.159 V
ss_3v0_m40c        -0.20   0.0024 %            0.300 V    0.125 V    1.273 V
ss_3v0_m40c        -0.10   0.0073 %            0.375 V    0.143 V    1.224 V
ss_3v0_m40c        +0.10   0.0073 %            0.375 V    0.143 V    1.223 V
ss_3v0_m40c        +0.20   0.0024 %            0.400 V    0.125 V    1.222 V
ss_3v0_m40c        +0.30   0.0097 %            0.549 V    0.192 V    1.159 V
ss_3v0_m40c        +0.40   0.0170 %            0.600 V    0.211 V    1.143 V
ss_3v0_m40c        +0.50   0.0000 %            0.625 V    0.187 V    1.140 V
ss_3v0_m40c        +0.60   0.0194 %            0.700 V    0.270 V    1.112 V
ss_3v0_m40c        +0.80   stopped at 3.03 us
tt_3v3_27c         -0.80   0.0145 %            0.700 V    0.312 V    1.140 V
tt_3v3_27c         -0.60   0.0073 %            0.598 V    0.196 V    1.174 V
tt_3v3_27c         -0.50   0.0000 %            0.500 V    0.155 V    1.213 V
tt_3v3_27c         -0.40   0.0170 %            0.600 V    0.212 V    1.154 V
tt_3v3_27c         -0.30   0.0097 %            0.549 V    0.190 V    1.170 V
tt_3v3_27c         -0.20   0.0024 %            0.300 V    0.125 V    1.283 V
tt_3v3_27c         -0.10   0.0073 %            0.375 V    0.142 V    1.236 V
tt_3v3_27c         +0.10   0.0073 %            0.398 V    0.150 V    1.226 V
tt_3v3_27c         +0.20   0.0024 %            0.497 V    0.174 V    1.187 V
tt_3v3_27c         +0.30   0.0024 %            0.525 V    0.180 V    1.183 V
tt_3v3_27c         +0.40   0.0170 %            0.600 V    0.211 V    1.155 V
tt_3v3_27c         +0.50   0.0000 %            0.625 V    0.216 V    1.151 V
tt_3v3_27c         +0.60   0.0194 %            0.700 V    0.250 V    1.122 V
tt_3v3_27c         +0.80   0.0218 %            0.850 V    0.561 V    1.065 V
=================  ======  ==================  =========  =========  =============
