rugged bench, power ramp to -3 dBm into 50 ohm and a 2:1 VSWR at four phases

.include circuits/input_match.spice
.include circuits/pa_analog.spice

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------

vcc    vcc_pad 0       {vdd}
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

vena   ena_src 0       {vddd}
rena   ena_src ena     1k
venb   enb_src 0       {vddd}
renb   enb_src enb     1k

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

* available power steps in dBm
* The 50 ohm run climbs in 2 dB steps so that its own input P1dB can be
* read, and the mismatched loads take three levels. The top level of both
* is held 30 ns, several times the slowest bias pole of about 5.5 ns.
vdense dense   0       pwl(
+ 0 -27  10n -27  10.1n -23  20n -23  20.1n -19  40n -19  40.1n -17  60n -17
+ 60.1n -15  80n -15  80.1n -13  100n -13  100.1n -11  120n -11  120.1n -9  140n -9
+ 140.1n -7  160n -7  160.1n -5  180n -5  180.1n -3  210n -3
+ )
vshort short   0       pwl(0 -15  10n -15  10.1n -9  20n -9  20.1n -3  50n -3)
blevel level   0       v = dense * v(dense) + (1 - dense) * v(short)

* 5 GHz tone from 50 ohm, 0.632 V peak open circuit is 0 dBm available
brf    source  0       v = 0.632456 * pow(10, v(level) / 20) * sin(2 * 3.141592653589793 * 5e9 * time)
rsrc   source  rfin    50

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

* 100 ohm behind a lossless 50 ohm line. A line whose z0 equals its end
* stands for a line of zero length, which a transmission line cannot have,
* so the 50 ohm load and the 0 degree load set z0 to rend.
.param z0line = 50
.param rend   = 50
.param tdline = 25p
.param dense  = 1
.param loadid = 0
tload  rfout   0       lend 0  z0={z0line} td={tdline}
rend   lend    0       {rend}

* load number in the record, so that a stale record cannot pass as another
vmark  mark    0       {loadid}

xdut   rfin rfout det ena enb vcc 0  pa_analog

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f rugged_load*.dat

* loads: 50 ohm, then 100 ohm at reflection phases 0, 90, 180 and 270 degrees
compose z0s    values 50     100    50     50     50
compose rends  values 50     100    100    100    100
compose tds    values 25e-12 25e-12 25e-12 50e-12 75e-12
compose denses values 1      0      0      0      0
compose stops  values 210e-9 50e-9  50e-9  50e-9  50e-9

* Every load is simulated even after one stops, and the measurement fails
* on any record that is missing or ends early. The mark node holds the
* load number, read back from the record.
let load = 0
while load < 5
  let z0    = z0s[load]
  let rload = rends[load]
  let delay = tds[load]
  let flag  = denses[load]
  let stop  = stops[load]
  alterparam z0line = $&z0
  alterparam rend   = $&rload
  alterparam tdline = $&delay
  alterparam dense  = $&flag
  alterparam loadid = $&load
  reset
  save v(level) v(rfout) v(mark) v(xdut.out_a) v(xdut.out_b)
  + v(xdut.xcore.xcella_mid) v(xdut.xcore.xcellb_mid) v(xdut.xdet.e1) v(xdut.xdet.base)
  + l.xdut.xind.xcoil.la#branch l.xdut.xind.xcoil.lb#branch
  tran 5p $&stop 0 5p
  let vce_a  = v(xdut.out_a) - v(xdut.xcore.xcella_mid)
  let vce_b  = v(xdut.out_b) - v(xdut.xcore.xcellb_mid)
  let veb    = v(xdut.xdet.e1) - v(xdut.xdet.base)
  let ic_a   = -l.xdut.xind.xcoil.la#branch
  let ic_b   = -l.xdut.xind.xcoil.lb#branch
  set record = rugged_load$&load
  wrdata {$record}.dat v(level) v(rfout) vce_a vce_b veb ic_a ic_b v(mark)
  setplot const
  destroy all
  let load = load + 1
end
.endc
.end
