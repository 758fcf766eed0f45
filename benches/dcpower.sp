dcpower bench, supply ramp, both paths on then both off

.include circuits/input_match.spice
.include circuits/pa_analog.spice

* supply ramp from zero through bond wire
vcc    vcc_pad 0       pwl(0 0 20n {vdd})
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables high to 300 ns, then low
vena   ena_src 0       pwl(0 0 20n 0 20.1n {vddd} 300n {vddd} 300.1n 0)
rena   ena_src ena     1k
venb   enb_src 0       pwl(0 0 20n 0 20.1n {vddd} 300n {vddd} 300.1n 0)
renb   enb_src enb     1k

* no RF, 50 ohm terminations
rin    rfin    0       50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

* DET load, the input of the next stage
cdet   det     0       10p
rdet   det     0       100k

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcc_pad) i(vcc) v(det) l.xdut.xind.xcoil.la#branch l.xdut.xind.xcoil.lb#branch
tran 0.1n 600n 0 0.5n uic
let icc  = -i(vcc)
let pcc  = v(vcc_pad) * icc
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
wrdata dcpower.dat pcc icc ic_a ic_b v(det)
.endc
.end
