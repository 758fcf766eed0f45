startup bench, 1 us supply ramp from zero, both paths on

.include circuits/input_match.spice
.include circuits/pa_analog.spice

* supply ramp from zero through bond wire
vcc    vcc_pad 0       pwl(0 0 1u {vdd})
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables held high from the start
vena   ena_src 0       {vddd}
rena   ena_src ena     1k
venb   enb_src 0       {vddd}
renb   enb_src enb     1k

* no RF, 50 ohm terminations
rin    rfin    0       50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vcc)
tran 1n 4u 0 5n uic
let icc = -i(vcc)
wrdata startup.dat icc
.endc
.end
