bias_loop bench, loop gain of the beta-helper mirror

.include circuits/input_match.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vcc    vcc_pad  0        {vdd}
rbond  vcc_pad  vcc_b    0.2
lbond  vcc_b    vcc      1n
ven    en_src   0        {vddd}
ren    en_src   en       1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

* the whole core, as drawn, with its inductors, reference and match
xmatch rfin     in_a     in_b     0        input_match
xcore  in_a in_b out_a out_b common rfout en en nbias vcc 0  pa_core
xind   out_a    out_b    common   vcc      0        output_inductors
xref   nbias    vcc      0        bias_ref
rin    rfin     0        50
rout   rfout    0        50

* ----------------------------------------------------------------------------
* Loop injection
* ----------------------------------------------------------------------------

* The loop of mirror A is broken across the Qref pair's 3 kohm base resistor,
* between
* the labelled nets bias_a and xmirra_base of the core. A current source
* across a resistor is the Norton form of a voltage source in series with it,
* so ivolt stands for a series source of rbase volts and the DC point is
* untouched.
ivolt  xcore.bias_a  xcore.xmirra.base  dc 0 ac 1
icurr  0        xcore.bias_a      dc 0 ac 0

.nodeset v(nbias)=1.05

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save all

* each Qref keeps its extracted name, xmirra_xq1 and xmirra_xq2, which the
* deck must use
op
let idrain = @q.xcore.xmirra_xq1.qnpn13g2[ic] + @q.xcore.xmirra_xq2.qnpn13g2[ic]
let ibase  = @q.xcore.xmirra_xq1.qnpn13g2[ib] + @q.xcore.xmirra_xq2.qnpn13g2[ib]
if idrain < 0.6m
  echo "Error: mirror reference current is $&idrain A, bias_ref did not start"
  quit 1
end

* base resistor at the corner, from its own drop and the Qref base currents
let rbase  = (v(xcore.bias_a) - v(xcore.xmirra.base))/ibase
set rb = $&rbase
echo "rbase_ohm = $&rbase"

* voltage injection, Tv = -vy/vx with vx = vy + rbase
ac dec 40 10k 20g
let tv = -v(xcore.bias_a)/(v(xcore.bias_a) + $rb)

* current injection, Ti = iz/ix - 1
alter ivolt acmag=0
alter icurr acmag=1
ac dec 40 10k 20g
let ix = (v(xcore.bias_a) - v(xcore.xmirra.base))/$rb
let ti = 1/ix - 1

let tloop  = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag   = db(tloop)
let tphase = 180/pi*cph(tloop)
let tdc    = tmag[0]
meas ac ugf   when tmag=0 fall=1
meas ac phase find tphase at=ugf
let pm     = 180 + phase
let ugfmhz = ugf/1e6
echo "dc_gain_db = $&tdc"
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfmhz"
.endc
.end
