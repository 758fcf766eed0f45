* ----------------------------------------------------------------------------
* combiner.spice   Wilkinson capacitors and isolation resistor
* ----------------------------------------------------------------------------
*
* This file is typed out by design/combiner.py. Change the script and
* write it again. The values hold only with coupled_coil
* lx=0.791n k=0.55, an inductor_q10 Lfeed of l=3.000n at common
* and Lcell of l=0.875n at each collector, as output_inductors.spice has them.
* Wire loads come from the extracted core and are left out here.

.subckt combiner common out_a out_b rfout gnd

* collector shunt
xcpa  out_a  gnd    cap_cmim w=27.80u l=27.80u       ; 1163.7 fF, collector shunt, less the port load
xcpb  out_b  gnd    cap_cmim w=27.80u l=27.80u       ; 1163.7 fF, collector shunt, less the port load

* shunt at the common port
xc1a  common gnd    cap_cmim w=16.10u l=16.10u       ;  391.4 fF, half of C1, match shunt with Lfeed absorbed
xc1b  common gnd    cap_cmim w=16.10u l=16.10u       ;  391.4 fF, other half, mirrored about the axis

* odd-mode resonator
xc2   out_a  out_b  cap_cmim w=28.80u l=28.80u       ; 1248.8 fF, CB plus the coil resonator

* second-harmonic trap
xc3a  out_a  common cap_cmim w=11.60u l=11.60u       ;  203.7 fF, trap with the branch L3 at 10 GHz
xc3b  out_b  common cap_cmim w=11.60u l=11.60u       ;  203.7 fF, trap with the branch L3 at 10 GHz

* output DC block
xcdc  common rfout  cap_cmim w=44.75u l=44.75u       ; 3011.0 fF, DC block, under 0.1 dB at 4.5 GHz

* isolation
xriso out_a  out_b  gnd rppd w=4.00u l=1.27u         ; 2 Z0, 100 ohm at tt

.ends combiner
