* ----------------------------------------------------------------------------
* inductors.spice   lumped inductor models, Q 10 at 5 GHz
* ----------------------------------------------------------------------------
*
* The kit has no inductor model, so each spiral is a two-element skin-effect
* ladder: the metal DC resistance in series with an AC resistance that a
* parallel inductance shorts at DC. At f0 the bypass reactance is twice the AC
* resistance, so Q rises with frequency through the band as a spiral's does
* below its peak, and the DC drop stays in rdc alone.
*
*   Reff(f0) = rdc + 0.8 rac          = 2 pi f0 l / q
*   Leff(f0) = lser + lbyp / 5        = l
*   lbyp     = 2 rac / (2 pi f0)

* ----------------------------------------------------------------------------
* single spiral (Lin, Lfeed)
* ----------------------------------------------------------------------------

.subckt inductor_q10 a b l=1n rdc=0.3 q=10 f0=5e9
.param w0   = {2*3.141592653589793*f0}
.param rac  = {(w0*l/q - rdc)/0.8}
.param lbyp = {2*rac/w0}
.param lser = {l - lbyp/5}
lser a   n1  {lser}
rdc  n1  n2  {rdc}
rac  n2  b   {rac}
lbyp n2  b   {lbyp}
.ends inductor_q10

* ----------------------------------------------------------------------------
* delta non-inverting coupled coil
* ----------------------------------------------------------------------------
*
* Both windings run from their cell-side port to the common node with the
* dots at the ports, so the delta equivalent is lx + m in each branch and
* (lx^2 - m^2)/m between the ports. Only the series parts couple, so the
* SPICE coupling is scaled up to keep m = k lx at f0.

.subckt coupled_coil out_a out_b common lx=0.918n k=0.3 rdc=0.3 q=10 f0=5e9
.param w0   = {2*3.141592653589793*f0}
.param rac  = {(w0*lx/q - rdc)/0.8}
.param lbyp = {2*rac/w0}
.param lser = {lx - lbyp/5}
.param kser = {k*lx/lser}
la    out_a na1    {lser}
rdca  na1   na2    {rdc}
raca  na2   common {rac}
lbypa na2   common {lbyp}
lb    out_b nb1    {lser}
rdcb  nb1   nb2    {rdc}
racb  nb2   common {rac}
lbypb nb2   common {lbyp}
kab   la    lb     {kser}
.ends coupled_coil
