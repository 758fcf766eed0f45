testmode bench, one pass of off, A, B and both under the tester tone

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

* reset released at 5 ns
vrst   rst_src  0        pwl(0 0 5n 0 5.1n {vddd})
rrst   rst_src  rst_n    1k

* both paths on while the tone is levelled, and held on through the test
vena   ena_src  0        pwl(0 0 15n 0 15.1n {vddd})
rena   ena_src  ena      1k
venb   enb_src  0        pwl(0 0 15n 0 15.1n {vddd})
renb   enb_src  enb      1k

* TEST raised between clock edges once the level is held
vtest  test_src 0        pwl(0 0 285n 0 285.1n {vddd})
rtest  test_src test     1k

* tester loads on the test outputs
cstep1 step1    0        1p
cstep0 step0    0        1p
csmp   sample   0        1p

* tester tone from 50 ohm, levelled for -3 dBm output with both paths on
* The tone starts at 200 ns, once the cells carry their current, because
* every nanosecond of tone costs some 100 time steps. From 220 to 280 ns
* the level integrates the error of the output power, averaged over 1 ns,
* and then holds for the rest of the run.
vrise  rise     0        pwl(0 0 200n 0 202n 1)
vwin   window   0        pwl(0 0 220n 0 220.1n 1 280n 1 280.1n 0)
bpow   power    0        v = v(rfout) * v(rfout) / 50 / 1m
rpow   power    pmean    1k
cpow   pmean    0        1p
blev   0        level    i = v(window) * 0.3 * (-3 - 10 * log10(max(v(pmean), 1e-9)))
clev   level    0        1n
brf    source   0        v = v(rise) * 0.632456 * pow(10, (-26 + v(level)) / 20) * sin(2 * 3.141592653589793 * 5e9 * time)
rsrc   source   rfin     50
rload  rfout    0        50

xdut   rfin rfout det ena enb clk rst_n test step1 step0 sample vcc vddd 0  pa_driver vlogic={vddd}

* DET load, the input of the next stage
cdet   det      0        10p
rdet   det      0        100k

* Trapezoidal steps of at most 10 ps give the DET readings of a gear run at
* reltol 1e-4 and 5 ps within 0.2 mV, with a third of its time steps.
.options method=trap reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for any XSPICE device, which halves the time step
* under the tone. The bridges place a breakpoint at each of their own edges,
* so trtol goes back to its default.
set xtrtol=7
save v(det) v(rfout) v(sample) v(step1) v(step0) v(level)
tran 10p 1620n 0 10p uic
wrdata testmode.dat v(det) v(rfout) v(sample) v(step1) v(step0) v(level)
.endc
.end
