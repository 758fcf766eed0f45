top bench, 5 GHz tone at -20 dBm through the whole circuit

.include circuits/input_match.spice
.include circuits/pa_analog.spice
.include circuits/pa_driver.spice

* supply ramp from zero through bond wire
vcc    vcc_pad  0        pwl(0 0 20n {vdd})
rbond  vcc_pad  vcc_b    0.2
lbond  vcc_b    vcc      1n
vlog   vddd     0        {vddd}

* 50 MHz clock from 50 ohm, rising at 10 ns and every 20 ns after
vclk   clk_src  0        pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
rclk   clk_src  clk      50

* reset released at 5 ns, test mode off
vrst   rst_src  0        pwl(0 0 5n 0 5.1n {vddd})
rrst   rst_src  rst_n    1k
vtest  test     0        0

* enables raised between clock edges, taken in at 50 ns
vena   ena_src  0        pwl(0 0 35n 0 35.1n {vddd})
rena   ena_src  ena      1k
venb   enb_src  0        pwl(0 0 35n 0 35.1n {vddd})
renb   enb_src  enb      1k

* tester loads on the test outputs
cstep1 step1    0        1p
cstep0 step0    0        1p
csmp   sample   0        1p

* -20 dBm available from 50 ohm
vrf    source   0        dc 0 sin(0 63.2456m 5e9)
rsrc   source   rfin     50
rload  rfout    0        50

xdut   rfin rfout det ena enb clk rst_n test step1 step0 sample vcc vddd 0  pa_driver vlogic={vddd}

* DET load, the input of the next stage
cdet   det      0        10p
rdet   det      0        100k

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for any XSPICE device, which takes the RF time
* step from about 5 to 3 ps. The bridges place a breakpoint at each of their
* own edges, so trtol goes back to its default.
set xtrtol=7
save v(rfout) v(source) v(det) v(vcc)
* The tone is read from 300 ns, because the cells reach full current only
* about 200 ns after the enables rise at ss_cold.
tran 5p 310n 300n 5p uic
wrdata top.dat v(source) v(rfout) v(det) v(vcc)
.endc
.end
