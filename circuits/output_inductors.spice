* ----------------------------------------------------------------------------
* output_inductors.spice   combiner coil, supply feed and cell resonators
* ----------------------------------------------------------------------------
*
* This file is typed out by design/combiner.py together with
* combiner.spice. Change the script and write both again.

.subckt output_inductors out_a out_b common vcc gnd

* combiner coil and supply feed
xcoil  out_a out_b common  coupled_coil lx=0.804n k=0.55 rdc=0.3
xfeed  common vcc          inductor_q10 l=3.000n rdc=0.3

* collector resonators
* Each Lcell resonates its collector shunt at f0 through its own block to
* gnd. A return through VCC would put the tank current on the supply.
xlca   out_a lcell_a       inductor_q10 l=0.893n rdc=0.3
xlcb   out_b lcell_b       inductor_q10 l=0.893n rdc=0.3
xcka   lcell_a gnd         cap_cmim w=81.60u l=81.60u    ; 10.00 pF, 3.2 ohm at f0
xckb   lcell_b gnd         cap_cmim w=81.60u l=81.60u

.ends output_inductors
