# mahsigma

mahsigma is a second-order, single-bit, switched-capacitor delta-sigma
modulator for the housekeeping channel of optical-link transceivers. It
digitizes laser-bias, photodiode and supply-monitor voltages in a 1.95 kHz
band, sampled at 1 MHz (OSR 256), with a target of 88 dB peak SNDR. It is
built on IHP SG13G2 with the sg13_hv devices and runs from one supply of 3.0
to 3.6 V over -40 to 105 C junction. Full scale is +-1 V differential around
vcm = 1.5 V, referred to a bench reference.

```
 inp,inn --> int1 --x1--> int2 --x2--> cmp --> dout
              ^            ^            |
              +---- fbp/fbn (DAC select, v[n]) <--+
 clk, rst --> clkgen -- p1,p1d,p2,p2d (+ complements), rsti --> int1, int2, cmp
 ibias -----> bias ---- OTA gate biases, vcmi --> int1, int2
```

The loop is a cascade of two delaying integrators with feedback from the
comparator into both (CIFB), with a1 = b1 = 0.25, a2 = 0.25 and a2 c2 = 0.125.
The first integrator uses a PMOS-input folded-cascode OTA with switched-
capacitor common-mode feedback, and the second integrator uses the same OTA
topology scaled down. The comparator is a StrongARM latch with an SR latch.
The sizing of every block is derived in doc/design.rst.

## Results

The figures below come from `signoff run signoff/mahsigma.toml` (and the
last row from `signoff run signoff/int1.toml`), run by .ci/run on a clean
clone at commit 0ea0ebb, at the four corners of the specification:
tt_3v3_27c, ss_3v0_105c, ss_3v0_m40c and ff_3v6_m40c. Each figure is the worst over the corners and inputs that the
row covers. The datasheet, doc/datasheet.rst, gives every row at each corner
with the noise and SNDR budget and the main plots. int1 is drawn (see Layout
below), and the models configuration names its layout, so every bench that
holds int1 simulates the netlist that Magic extracts from it, with
capacitance only and its parallel transistor pieces merged (make extracted).
The noise bench is the exception, because its row is defined on the
schematic. int2, cmp, clkgen and bias are simulated from their schematics.
The view column says which int1 each figure comes from. signoff's own table
marks every figure of the models configuration "on the schematic", although
the cells.spice of each run holds the flat extracted int1.

| row | limit | figure | bench, corner | view | status |
| --- | --- | --- | --- | --- | --- |
| OTA1 DC gain across +-1 V output (ota1_gain) | >= 60 dB | 74.13 dB | ota1_dc, ss_3v0_105c | int1 extracted, rest schematic | met |
| OTA1 phase margin (ota1_pm) | >= 60 deg | 81.87 deg | ota1_loop, ff_3v6_m40c | int1 extracted, rest schematic | met |
| first integrator settling to 0.01 % (int1_settling) | <= 250 ns | 190.4 ns | int1_step, ss_3v0_105c | int1 extracted, rest schematic | met |
| OTA2 phase margin (ota2_pm) | >= 60 deg | 82.57 deg | ota2_loop, tt_3v3_27c | schematic | met |
| output common mode 20 us after power-up (cm_startup) | <= 50 mV | 12.15 mV | startup, ff_3v6_m40c | int1 extracted, rest schematic | met |
| bit density error, five inputs from -0.7 to +0.7 FS, typical (density_tt) | <= 2 % FS | 0.0194 % | model_match, tt_3v3_27c -0.35 FS | int1 extracted, rest schematic | met |
| bit density error, every corner (density) | <= 2 % FS | 0.0194 % | model_match, tt_3v3_27c -0.35 FS (0.0145 to 0.0194 % over the corners) | int1 extracted, rest schematic | met |
| first integrator settled-state swing (int1_swing) | <= 1.0 V | 0.7748 V | model_match, ff_3v6_m40c +0.7 FS | int1 extracted, rest schematic | met |
| second integrator settled-state swing (int2_swing) | <= 1.0 V | 0.3557 V | model_match, ff_3v6_m40c +0.7 FS | int1 extracted, rest schematic | met |
| in-band input-referred noise at 105 C (noise) | <= 15 uVrms | 11.59 uVrms | noise, ff_3v6_m40c | schematic (the row is defined on it) | met, estimated from .noise |
| supply current at 3.3 V, 27 C (supply_current) | <= 300 uA | 200.5 uA | mod_idd, tt_3v3_27c, 0.26 FS | int1 extracted, rest schematic | met |
| peak SNDR on the model (sndr) | >= 88 dB | 94.40 dB | model_sndr, tt_3v3_27c (94.40 to 95.16 dB over the corners) | model, block benches with int1 extracted | met |
| model against transistors, density (model_match) | <= 1.5 % FS | 0.0247 % | model_match, tt_3v3_27c (0.0125 to 0.0247 % over the corners) | model against transistors, int1 extracted | met |
| untrimmed offset, 3 sigma (offset, stretch) | +-2 mV | -1.957 mV | offset, tt_3v3_27c, 30 mismatch samples (-1.957 to +1.506 mV) | int1 schematic (the row is defined on it), rest schematic | stretch, met |
| int1 alone, one-clock step (int1_step, signoff/int1.toml) | 0.49 to 0.51 V | 0.49964 V | int1_alone, tt, ss and ff | extracted by Magic, ideal sources | met |

Rows of the project's own guard the clock phases (non-overlap 8 to 25 ns,
lead of at least 3 ns, complement skew under 1 ns, no overlap from the supply
ramp on), the bias (vcmi 0.9 to 1.3 V), the comparator (decision latched at
least 100 ns before p2d, the chosen DAC select on within 5 ns of p2d and off
at least 5 ns before p1, no wrong decision at +-1 mV, offset with mismatch),
the supply bounce through a bond wire (at most 20 mV), the ideal loop with
the simulated capacitors (at least 95 dB) and the integrator waveforms (at
least 0.5 V from either rail, each int1 output within the +-0.7 V over which
ota1_dc measures its gain). In the same run the waveforms stay at least
1.082 V from either rail and each int1 output within 0.424 V of vcm. Items
not met are listed with their reasons in signoff/pending, which CI prints.
It holds no row of the specification. The planted fault dac_gate_pmos_off
makes its slip in the schematic and the drawing of int1 alike, so it passes
LVS and reaches the extracted int1, where int1_settling catches it at the ss
corners. The list holds the project's own unmet items: one 256-clock record
costs about 12 CPU minutes against the 5 aimed at, so `make check` stays
above the 200 CPU minutes that CI on two cores allows, and the sweep of
`make range` has been run at the four corners alone, where one of its 56
records (ss_3v0_m40c, +0.8 FS) stopped in the bias start-up
(doc/crossings.rst).

The top holds its own supply decoupling, about 100 pF of MIM capacitance in
16 cap_cmim units (0.067 mm2) between avdd and avss, so every bench that
holds the top simulates it. The whole-modulator benches drive avdd at the
pins without a series impedance. Through 1 Ohm and 1 nH of bond wire the
supply bounces by 5.8 to 15.1 mV peak to peak over the corners
(supply_bounce in the same clean-clone sign-off run, limit 20 mV).

The clean-clone run of .ci/run at commit 0ea0ebb, with an empty HOME,
exited 0 with "151 passed, 0 failed", signoff/int1.toml and signoff/mahsigma.toml both
ending SIGNOFF PASS. `make check` took 349.7 CPU minutes and 46.7 minutes
on eight threads, above the 200 CPU minutes aimed at, because the 20
whole-modulator records of model_match each cost about 12 CPU minutes. The
crossings of supply, temperature and process outside the four corners are in
doc/crossings.rst, and the cost of each bench and the profile of a record
are in the CPU budget of doc/design.rst.

## Layout

int1 is drawn in Magic from layout/int1.tcl (`make layout`) and signed off
alone by `signoff run signoff/int1.toml`: no error in the PDK's KLayout DRC
deck, an LVS match of 141 devices and 29 ports, and 6.93 pF of extracted
wiring capacitance over 425.1 um x 555.5 um. doc/layout.rst describes the
floorplan.

![int1 layout](doc/int1_layout.png)

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| avdd, avss | supply | 3.0 to 3.6 V, 0 V | the one supply |
| inp, inn | input | vcm +- 0.5 V | signal, full scale +-1 V differential |
| refp, refn | input | 2.0 V, 1.0 V | DAC reference, +-1 V differential |
| vcm | input | 1.5 V | common mode of inputs, references and OTA outputs |
| ibias | input | 5 uA into the pin | bias reference |
| clk | input | 0 to avdd, 1 MHz, 50 % | sampling clock, phi1 while high |
| rst | input | 0 to avdd, high active | clears both integrators and forces the decision to +1 |
| dout | output | 0 to avdd | bitstream, 1 where x2 >= 0 and the loop feeds back +1 V |

Hold rst for at least 8 clocks after the supply is up and release it while
clk is high. The bitstream is valid from the first clock rise after rst
falls.

## Use

These targets are used:

- `make run` simulates the whole modulator at tt_3v3_27c at one DC input
  (`make run VIN=0.7 CORNER=ss_3v0_105c` for another) and prints its
  density, swing and waveform extremes.
- `make check` builds every netlist from the xschem sources and the int1
  layout from its Tcl script, runs the Tcl tests and then `signoff run` on
  each configuration in signoff/.
- `make crossings` runs the crossing corners once, outside CI.
- `make range` runs mod_dc from -0.8 to +0.8 FS in steps of 0.1 FS at the
  four corners and the four crossings, outside CI, and writes the table of
  results to build/range.rst (doc/crossings.rst).
- `make model-long` runs the records too long for CI on the model (2^18-clock
  spectra at every corner, the largest stable input and the overload
  recovery), with the parameters that the last sign-off run kept.
- `make plots` and `make datasheet` draw the datasheet's plots and write its
  table of rows from the last sign-off run.

The project needs the IHP SG13G2 PDK under $PDK_ROOT, ngspice, xschem,
Magic, KLayout, Icarus Verilog for the model, tclsh with tcllib, and
`signoff`, the sign-off command installed with the design tools. `make plots`
installs gnuplot from Debian's packages when it is missing.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failing item is listed in
signoff/pending, which CI prints. CI (.ci/run) calls `make check`.

## Layout of the sources

| path | contents |
| --- | --- |
| xschem/ | the leaf cells int1, int2, cmp, clkgen and bias, with their sub-cells |
| layout/ | the Magic drawing of int1 |
| spice/mahsigma.spice | the modulator top, which connects the leaves |
| bench/ | ngspice testbenches, one per measurement |
| model/ | the real-number SystemVerilog model and its Icarus testbench |
| scripts/ | Tcl result reduction (bitstream density, swing, start-up, spectrum and SNDR), the ideal loop, the model driver and the model benches |
| tests/ | tcltest tests of the reduction, with the cases they read in tests/cases/ |
| signoff/ | the sign-off configurations of the modulator and of int1, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners |
| doc/ | datasheet, design and budgets, layout, design review, design failures |
