* ----------------------------------------------------------------------------
* combiner.spice   Wilkinson capacitors and isolation resistor
* ----------------------------------------------------------------------------
*
* This file is typed out by design/combiner.py. Change the script and
* write it again. The values hold only with coupled_coil
* lx=0.918n k=0.30 and an inductor_q10 Lfeed of l=1.500n at common. Wire loads
* come from the extracted core and are left out here.

.subckt combiner common out_a out_b rfout gnd

* shunt at the common port
xc1a  common gnd    cap_cmim w=7.90u l=7.90u         ;   94.9 fF, half of C1, resonates Lfeed above the band
xc1b  common gnd    cap_cmim w=7.90u l=7.90u         ;   94.9 fF, other half, mirrored about the axis

* odd-mode resonator
xc2   out_a  out_b  cap_cmim w=20.35u l=20.35u       ;  624.4 fF, CB plus the coil resonator, less half the port load

* second-harmonic trap
xc3a  out_a  common cap_cmim w=11.85u l=11.85u       ;  212.5 fF, trap with the branch L3 at 10 GHz
xc3b  out_b  common cap_cmim w=11.85u l=11.85u       ;  212.5 fF, trap with the branch L3 at 10 GHz

* output DC block
xcdc  common rfout  cap_cmim w=44.75u l=44.75u       ; 3011.0 fF, DC block, under 0.1 dB at 4.5 GHz

* isolation
xriso out_a  out_b  gnd rppd w=4.00u l=1.27u         ; 2 Z0, 100 ohm at tt

.ends combiner
