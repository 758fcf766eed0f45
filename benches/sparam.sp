sparam bench, four enable states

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

* 50 ohm ports
vport1 rfin    0       dc 0 ac 1 portnum 1 z0 50
vport2 rfout   0       dc 0 ac 0 portnum 2 z0 50

xdut   rfin rfout det ena enb vcc 0  pa_analog

* collector impedance probes, silent in sp
iinja  0       xdut.out_a  dc 0 ac 0
iinjb  0       xdut.out_b  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* enabled level, read back from the deck's own source
op
let von = v(ena_src)
set von = "$&von"

* state off
alter vena dc = 0
alter venb dc = 0
op
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
let icc  = -vcc#branch
wrdata op_off.dat ic_a ic_b icc
sp dec 100 100e6 20e9
wrdata sp_wide_off.dat s_1_1 s_1_2 s_2_1 s_2_2
sp lin 101 4.5e9 5.5e9
wrdata sp_band_off.dat s_1_1 s_1_2 s_2_1 s_2_2

* state a
alter vena dc = $von
alter venb dc = 0
op
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
let icc  = -vcc#branch
wrdata op_a.dat ic_a ic_b icc
sp dec 100 100e6 20e9
wrdata sp_wide_a.dat s_1_1 s_1_2 s_2_1 s_2_2
sp lin 101 4.5e9 5.5e9
wrdata sp_band_a.dat s_1_1 s_1_2 s_2_1 s_2_2

* state b
alter vena dc = 0
alter venb dc = $von
op
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
let icc  = -vcc#branch
wrdata op_b.dat ic_a ic_b icc
sp dec 100 100e6 20e9
wrdata sp_wide_b.dat s_1_1 s_1_2 s_2_1 s_2_2
sp lin 101 4.5e9 5.5e9
wrdata sp_band_b.dat s_1_1 s_1_2 s_2_1 s_2_2

* state both
alter vena dc = $von
alter venb dc = $von
op
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
let icc  = -vcc#branch
wrdata op_both.dat ic_a ic_b icc
sp dec 100 100e6 20e9
wrdata sp_wide_both.dat s_1_1 s_1_2 s_2_1 s_2_2
sp lin 101 4.5e9 5.5e9
wrdata sp_band_both.dat s_1_1 s_1_2 s_2_1 s_2_2

* even-mode collector impedance
* Equal currents go into both collectors with the input port silent, so
* V/I includes each cell's own output admittance. Outside sp a portnum source
* is its z0 in series with its ac value, so the ports stay 50 ohm loads.
alter vport1 acmag = 0
alter iinja acmag = 1
alter iinjb acmag = 1
ac lin 1 5e9 5e9
wrdata zcoll_5g.dat v(xdut.out_a) v(xdut.out_b)
ac lin 1 10e9 10e9
wrdata zcoll_10g.dat v(xdut.out_a) v(xdut.out_b)
.endc
.end
