* mahsigma: second-order single-bit switched-capacitor delta-sigma modulator

.subckt mahsigma avdd avss inp inn refp refn vcm ibias clk rst dout

xbias avdd avss ibias vbp vbpc vbn vbnc vcmi vbcm bias

xclkgen avdd avss clk rst vbn p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

xint1 avdd avss inp inn refp refn vcm vcmi vbp vbpc vbn vbnc vbcm
+ p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib fbp fbpb fbn fbnb x1p x1n int1

xint2 avdd avss x1p x1n refp refn vcm vcmi vbp vbpc vbn vbnc
+ p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib fbp fbpb fbn fbnb x2p x2n int2

xcmp avdd avss x2p x2n p1 p1b p2d p2db rsti rstib fbp fbpb fbn fbnb dout cmp

* supply decoupling, about 100 pF of MIM in 16 units; it holds the bounce of the clock edges
* through a 1 nH bond wire under 10 mV (supply_bounce)
xdecouple1 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple2 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple3 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple4 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple5 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple6 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple7 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple8 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple9 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple10 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple11 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple12 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple13 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple14 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple15 avdd avss cap_cmim w=64.5u l=64.5u
xdecouple16 avdd avss cap_cmim w=64.5u l=64.5u

* routing between the blocks, estimated from a floorplan with clkgen and cmp beside the integrators
xwire_p1 p1 avss cparasitic c=40f
xwire_p1b p1b avss cparasitic c=40f
xwire_p1d p1d avss cparasitic c=40f
xwire_p1db p1db avss cparasitic c=40f
xwire_p2 p2 avss cparasitic c=40f
xwire_p2b p2b avss cparasitic c=40f
xwire_p2d p2d avss cparasitic c=40f
xwire_p2db p2db avss cparasitic c=40f
xwire_rsti rsti avss cparasitic c=30f
xwire_rstib rstib avss cparasitic c=30f
xwire_fbp fbp avss cparasitic c=30f
xwire_fbpb fbpb avss cparasitic c=30f
xwire_fbn fbn avss cparasitic c=30f
xwire_fbnb fbnb avss cparasitic c=30f
xwire_x1p x1p avss cparasitic c=20f
xwire_x1n x1n avss cparasitic c=20f
xwire_x2p x2p avss cparasitic c=15f
xwire_x2n x2n avss cparasitic c=15f
xwire_vbp vbp avss cparasitic c=20f
xwire_vbpc vbpc avss cparasitic c=20f
xwire_vbn vbn avss cparasitic c=20f
xwire_vbnc vbnc avss cparasitic c=20f
xwire_vbcm vbcm avss cparasitic c=20f
xwire_vcmi vcmi avss cparasitic c=30f

.ends mahsigma
