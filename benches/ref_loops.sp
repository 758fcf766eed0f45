ref_loops bench, kicked transients of the two loops in bias_ref

.include circuits/input_match.spice
.include circuits/pa_analog.spice

* supply ramp from zero through bond wire
vcc    vcc_pad 0       pwl(0 0 20n {vdd})
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables held high, as in use
vena   ena_src 0       {vddd}
rena   ena_src ena     1k
venb   enb_src 0       {vddd}
renb   enb_src enb     1k

* no RF, 50 ohm terminations
rin    rfin    0       50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

* kicks, small signal
* The constant-gm loop is kicked at its NMOS gate and the Vgs/R servo at the
* gate of its output device, each after the last has died away.
ikgm   0 xdut.xref.ngate  pulse(0 2u   600n 0.1n 0.1n 2n 1)
iksrv  0 xdut.xref.drive  pulse(0 0.2u 1200n 0.1n 0.1n 2n 1)

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.nbias) v(xdut.xref.ngate) v(xdut.xref.pgate) v(xdut.xref.drive) v(xdut.xref.vgs)
tran 0.1n 1800n 0 0.1n uic
wrdata ref_loops.dat v(xdut.nbias) v(xdut.xref.ngate) v(xdut.xref.drive)
.endc
.end
