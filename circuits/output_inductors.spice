* ----------------------------------------------------------------------------
* output_inductors.spice   combiner coil and supply feed beside the core
* ----------------------------------------------------------------------------
*
* This file is typed out by design/combiner.py together with
* combiner.spice. Change the script and write both again.

.subckt output_inductors out_a out_b common vcc
xcoil  out_a out_b common  coupled_coil lx=0.918n k=0.30 rdc=0.3
xfeed  common vcc          inductor_q10 l=1.500n rdc=0.3
.ends output_inductors
