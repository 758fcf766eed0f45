enable_settling bench, enables stepped off, A, B, both, off under the tester tone

.include circuits/input_match.spice
.include circuits/pa_analog.spice

* supply ramp from zero through bond wire
vcc    vcc_pad 0       dc {vdd} pwl(0 0 20n {vdd})
rbond  vcc_pad vcc_b   0.2
lbond  vcc_b   vcc     1n

* enables, 400 ns a state from 400 ns, 100 ps edges
* The dc values of the supply and enables set both paths on for the
* operating point of the gain run.
vena   ena_src 0       dc {vddd} pwl(0 0 400n 0 400.1n {vddd} 800n {vddd} 800.1n 0 1200n 0 1200.1n {vddd} 1600n {vddd} 1600.1n 0)
rena   ena_src ena     1k
venb   enb_src 0       dc {vddd} pwl(0 0 800n 0 800.1n {vddd} 1600n {vddd} 1600.1n 0)
renb   enb_src enb     1k

* tester tone from 50 ohm, -3 dBm output with both paths on
* The tone rises over 20 ns from 300 ns, once VCC is up, because the
* detector's HBTs stall under RF drive from a dead supply.
vgain  gain    0       dc 0
vrise  rise    0       pwl(0 0 300n 0 320n 1)
brf    source  0       v = v(rise) * 0.632456 * pow(10, (-3 - v(gain)) / 20) * sin(2 * 3.141592653589793 * 5e9 * time)
vac    source  drive   dc 0 ac 1
rsrc   drive   rfin    50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

* DET load, the input of the next stage
cdet   det     0       10p
rdet   det     0       100k

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transducer gain with both paths on sets the tone
op
ac lin 1 5e9 5e9
let gain_db = 20 * log10(2 * mag(v(rfout)))
set gain_db = "$&gain_db"
echo "gain_both_db = $gain_db"
alter vgain dc = $gain_db

save v(det) l.xdut.xind.xcoil.la#branch l.xdut.xind.xcoil.lb#branch
tran 10p 2000n 0 10p uic
let ic_a = -l.xdut.xind.xcoil.la#branch
let ic_b = -l.xdut.xind.xcoil.lb#branch
wrdata enable_settling.dat ic_a ic_b v(det)
.endc
.end
