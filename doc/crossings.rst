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
keeps its row with the time of the stop. At about 9 CPU minutes a record
alone and more with the machine shared, the sweep needs about 20 to 30 CPU
hours, so it has not been run, and no figure of it is given here.
