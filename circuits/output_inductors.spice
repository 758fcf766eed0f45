* ----------------------------------------------------------------------------
* output_inductors.spice   combiner coil, supply feed and cell resonators
* ----------------------------------------------------------------------------
*
* This file is typed out by design/combiner.py together with
* combiner.spice. Change the script and write both again.

.subckt output_inductors out_a out_b common vcc gnd

* drawn leads, in series from the core to where the inductors land
* Each segment is a straight bar of its drawn length l and width w, with
* the metal's thickness t: L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 1/2
* + 0.2235 (w + t) / l], R = sheet resistance x l / w.
*   out_a_top        out_a   TopMetal2    11.0 x   6.0 um     3.5 pH   0.020 ohm
*   cell_a_tab       cell_a  TopMetal2     8.6 x   6.0 um     2.4 pH   0.016 ohm
*   out_a_riser      out_a   TopMetal2    31.3 x   6.0 um    15.7 pH   0.057 ohm
*   cell_a_riser     cell_a  TopMetal2    31.3 x   6.0 um    15.7 pH   0.057 ohm
*   out_b_top        out_b   TopMetal2    11.0 x   6.0 um     3.5 pH   0.020 ohm
*   cell_b_tab       cell_b  TopMetal2     8.6 x   6.0 um     2.4 pH   0.016 ohm
*   out_b_riser      out_b   TopMetal2    31.3 x   6.0 um    15.7 pH   0.057 ohm
*   cell_b_riser     cell_b  TopMetal2    31.3 x   6.0 um    15.7 pH   0.057 ohm
*   common_tab       common  TopMetal2     3.0 x   6.0 um     0.5 pH   0.006 ohm
*   a_cb1_riser      vcas_a  Metal2        6.2 x   1.9 um     2.8 pH   0.287 ohm
*   a_cb1_stack      vcas_a  Metal3        3.8 x   1.9 um     1.3 pH   0.174 ohm
*   a_cb2_riser      vcas_a  Metal2        6.2 x   1.9 um     2.8 pH   0.287 ohm
*   a_cb2_stack      vcas_a  Metal3        3.8 x   1.9 um     1.3 pH   0.174 ohm
*   b_cb1_riser      vcas_b  Metal2        6.2 x   1.9 um     2.8 pH   0.287 ohm
*   b_cb1_stack      vcas_b  Metal3        3.8 x   1.9 um     1.3 pH   0.174 ohm
*   b_cb2_riser      vcas_b  Metal2        6.2 x   1.9 um     2.8 pH   0.287 ohm
*   b_cb2_stack      vcas_b  Metal3        3.8 x   1.9 um     1.3 pH   0.174 ohm
* The CB-base bypass leads join two parts of one extracted net inside
* the core, so no element here holds them. With a cell's 2.4 pF of
* bypass they resonate at 72 GHz, above the 20 GHz of the sweeps.
llda   out_a  leada         19.14p
rlda   leada  land_a        0.0776
lldb   out_b  leadb         19.14p
rldb   leadb  land_b        0.0776
llca   out_a  leadca        18.05p
rlca   leadca cell_a        0.0731
llcb   out_b  leadcb        18.05p
rlcb   leadcb cell_b        0.0731
lldc   common leadc         0.46p
rldc   leadc  land_c        0.0055

* combiner coil and supply feed
xcoil  land_a land_b land_c coupled_coil lx=0.791n k=0.55 rdc=0.3
xfeed  land_c vcc           inductor_q10 l=3.000n rdc=0.3

* collector resonators
* Each Lcell resonates its collector shunt at f0 through its own block to
* gnd. A return through VCC would put the tank current on the supply.
xlca   cell_a lcell_a       inductor_q10 l=0.875n rdc=0.3
xlcb   cell_b lcell_b       inductor_q10 l=0.875n rdc=0.3
xcka   lcell_a gnd          cap_cmim w=81.60u l=81.60u    ; 10.00 pF, 3.2 ohm at f0
xckb   lcell_b gnd          cap_cmim w=81.60u l=81.60u

.ends output_inductors
