antiphase bench, opposite kicks at the two cells, both paths on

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

* ports terminated, no added collector ports
rin    rfin    0       50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

* opposite 20 ps current kicks at the collectors and at the CE bases at 5 ns
* The run starts from the operating point, and the measurement refuses
* cell currents outside their window, so a reference left in its zero
* state cannot pass. The core is extracted flat, so the bases are reached
* by the names that the core's top cell labels.
ikca   0 xdut.out_a               pulse(0 2m  5n 5p 5p 20p 1)
ikcb   xdut.out_b 0               pulse(0 2m  5n 5p 5p 20p 1)
ikba   0 xdut.xcore.xcella_base1  pulse(0 0.2m 5n 5p 5p 20p 1)
ikbb   xdut.xcore.xcellb_base1 0  pulse(0 0.2m 5n 5p 5p 20p 1)

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out_a) v(xdut.out_b) v(xdut.xcore.xcella_base1) v(xdut.xcore.xcellb_base1)
+ l.xdut.xind.xcoil.la#branch l.xdut.xind.xcoil.lb#branch
tran 2p 13n 3n 2p
let diff_out  = v(xdut.out_a) - v(xdut.out_b)
let diff_base = v(xdut.xcore.xcella_base1) - v(xdut.xcore.xcellb_base1)
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
wrdata antiphase.dat diff_out diff_base ic_a ic_b
.endc
.end
