p1db bench, transient power sweep at 5 GHz, both paths on

.include circuits/input_match.spice
.include circuits/pa_analog.spice

* supply through bond wire
vcc    vcc_pad 0       {vdd}
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables
vena   ena_src 0       {vddd}
rena   ena_src ena     1k
venb   enb_src 0       {vddd}
renb   enb_src enb     1k

* available power steps in dBm
* The levels from -11 dBm up are held for dwell, so that the cell bias and
* self-heating settle (slowest pole about 5.5 ns), and make p1db-long reruns
* them at 100 ns. Below that the bias does not move, so each level is held for
* settle, which leaves 5 ns after the step and covers the 1 ns tone window.
.param dwell = 30n
.param settle = 6n
.param t1 = {4*settle}
vlevel level   0       pwl(
+ 0 -30  {1*settle} -30  {1*settle+0.1n} -24  {2*settle} -24
+ {2*settle+0.1n} -18  {3*settle} -18  {3*settle+0.1n} -14  {t1} -14
+ {t1+0.1n} -11  {t1+1*dwell} -11  {t1+1*dwell+0.1n} -9  {t1+2*dwell} -9
+ {t1+2*dwell+0.1n} -8  {t1+3*dwell} -8  {t1+3*dwell+0.1n} -7  {t1+4*dwell} -7
+ {t1+4*dwell+0.1n} -6  {t1+5*dwell} -6  {t1+5*dwell+0.1n} -5  {t1+6*dwell} -5
+ {t1+6*dwell+0.1n} -3  {t1+7*dwell} -3
+ )

* 5 GHz tone from 50 ohm, 0.632 V peak open circuit is 0 dBm available
brf    source  0       v = 0.632456 * pow(10, v(level) / 20) * sin(2 * 3.141592653589793 * 5e9 * time)
rsrc   source  rfin    50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

.options method=gear reltol=1e-4
.tran 5p {t1 + 7*dwell} 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The core is extracted flat, so cell A's CE device is probed by the names
* that the core's top cell labels.
save v(level) v(rfout) v(xdut.out_a) v(xdut.out_b) v(xdut.xcore.xcella_mid) v(xdut.xcore.xcella_emit1) l.xdut.xind.xcoil.la#branch l.xdut.xind.xcoil.lb#branch
run
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
wrdata sweep.dat v(level) v(rfout) v(xdut.out_a) v(xdut.out_b) v(xdut.xcore.xcella_mid) v(xdut.xcore.xcella_emit1) ic_a ic_b
.endc
.end
