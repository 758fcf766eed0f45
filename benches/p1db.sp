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
* Each level is held for dwell, so that the cell bias and self-heating
* settle (slowest pole about 5.5 ns). make p1db-long reruns it at 100 ns.
.param dwell = 30n
.param levels = 14
vlevel level   0       pwl(
+ 0 -30  {1*dwell} -30  {1*dwell+0.1n} -25  {2*dwell} -25
+ {2*dwell+0.1n} -20  {3*dwell} -20  {3*dwell+0.1n} -17  {4*dwell} -17
+ {4*dwell+0.1n} -15  {5*dwell} -15  {5*dwell+0.1n} -14  {6*dwell} -14
+ {6*dwell+0.1n} -13  {7*dwell} -13  {7*dwell+0.1n} -12  {8*dwell} -12
+ {8*dwell+0.1n} -11  {9*dwell} -11  {9*dwell+0.1n} -10  {10*dwell} -10
+ {10*dwell+0.1n} -9  {11*dwell} -9  {11*dwell+0.1n} -8  {12*dwell} -8
+ {12*dwell+0.1n} -7  {13*dwell} -7  {13*dwell+0.1n} -6  {14*dwell} -6
+ )

* 5 GHz tone from 50 ohm, 0.632 V peak open circuit is 0 dBm available
brf    source  0       v = 0.632456 * pow(10, v(level) / 20) * sin(2 * 3.141592653589793 * 5e9 * time)
rsrc   source  rfin    50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

.options method=gear reltol=1e-4
.tran 5p {levels * dwell} 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The core is extracted flat, so cell A's CE device is probed by the names
* that the core's top cell labels.
save v(level) v(rfout) v(xdut.out_a) v(xdut.out_b) v(xdut.xcore.xcella_mid) v(xdut.xcore.xcella_emit1)
run
wrdata sweep.dat v(level) v(rfout) v(xdut.out_a) v(xdut.out_b) v(xdut.xcore.xcella_mid) v(xdut.xcore.xcella_emit1)
.endc
.end
