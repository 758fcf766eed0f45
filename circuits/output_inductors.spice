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
*   a_out_riser      out_a   TopMetal2   128.4 x   6.0 um    99.3 pH   0.235 ohm
*   b_out_riser      out_b   TopMetal2   128.4 x   6.0 um    99.3 pH   0.235 ohm
*   common_strap     common  TopMetal2    80.2 x   6.0 um    54.6 pH   0.147 ohm
llda   out_a  leada         99.30p
rlda   leada  land_a        0.2354
lldb   out_b  leadb         99.30p
rldb   leadb  land_b        0.2354
llca   out_a  leadca        0.00p
rlca   leadca cell_a        0.0000
llcb   out_b  leadcb        0.00p
rlcb   leadcb cell_b        0.0000
lldc   common leadc         54.62p
rldc   leadc  land_c        0.1470

* combiner coil and supply feed
xcoil  land_a land_b land_c coupled_coil lx=0.669n k=0.55 rdc=0.3
xfeed  land_c vcc           inductor_q10 l=3.000n rdc=0.3

* collector resonators
* Each Lcell resonates its collector shunt at f0 through its own block to
* gnd. A return through VCC would put the tank current on the supply.
xlca   cell_a lcell_a       inductor_q10 l=0.893n rdc=0.3
xlcb   cell_b lcell_b       inductor_q10 l=0.893n rdc=0.3
xcka   lcell_a gnd          cap_cmim w=81.60u l=81.60u    ; 10.00 pF, 3.2 ohm at f0
xckb   lcell_b gnd          cap_cmim w=81.60u l=81.60u

.ends output_inductors
