top bench, 5 GHz tone at -20 dBm through the whole circuit

.include circuits/input_match.spice
.include circuits/pa_analog.spice

* supply ramp from zero through bond wire
vcc    vcc_pad 0       pwl(0 0 20n {vdd})
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables
vena   ena_src 0       pwl(0 0 20n 0 20.1n {vddd})
rena   ena_src ena     1k
venb   enb_src 0       pwl(0 0 20n 0 20.1n {vddd})
renb   enb_src enb     1k

* -20 dBm available from 50 ohm
vrf    source  0       dc 0 sin(0 63.2456m 5e9)
rsrc   source  rfin    50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(source) v(det) v(vcc)
* The tone is read from 300 ns, because the cells reach full current only
* about 200 ns after the supply ramp at ss_cold.
tran 5p 310n 300n 5p uic
wrdata top.dat v(source) v(rfout) v(det) v(vcc)
.endc
.end
