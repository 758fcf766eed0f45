detector bench, stepped output power in states A, B and both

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

* output power targets in dBm, 120 ns each
vlevel level   0       pwl(
+ 0 -13  120n -13  121n -11  240n -11  241n -9  360n -9
+ 361n -7  480n -7  481n -5  600n -5  601n -3  720n -3
+ 721n -1  840n -1
+ )

* 5 GHz tone from 50 ohm, set back by the small-signal gain of the state
vgain  gain    0       dc 0
brf    source  0       v = 0.632456 * pow(10, (v(level) - v(gain)) / 20) * sin(2 * 3.141592653589793 * 5e9 * time)
vac    source  drive   dc 0 ac 1
rsrc   drive   rfin    50
rload  rfout   0       50

xdut   rfin rfout det ena enb vcc 0  pa_analog

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* enabled level, read back from the deck's own source
op
let von = v(ena_src)
set von = "$&von"

* Each state starts again from the deck, because an operating point solved
* from the end of the previous state's transient can land in a false state.

* state a, tone set back by the transducer gain at 5 GHz
reset
alter vena dc = $von
alter venb dc = 0
ac lin 1 5e9 5e9
let gain_db = 20 * log10(2 * mag(v(rfout)))
set gain_db = "$&gain_db"
echo "gain_a_db = $gain_db"
alter vgain dc = $gain_db
tran 10p 840n 0 10p
wrdata det_a.dat v(level) v(rfout) v(det)

* state b, tone set back by the transducer gain at 5 GHz
reset
alter vena dc = 0
alter venb dc = $von
ac lin 1 5e9 5e9
let gain_db = 20 * log10(2 * mag(v(rfout)))
set gain_db = "$&gain_db"
echo "gain_b_db = $gain_db"
alter vgain dc = $gain_db
tran 10p 840n 0 10p
wrdata det_b.dat v(level) v(rfout) v(det)

* state both, tone set back by the transducer gain at 5 GHz
reset
alter vena dc = $von
alter venb dc = $von
ac lin 1 5e9 5e9
let gain_db = 20 * log10(2 * mag(v(rfout)))
set gain_db = "$&gain_db"
echo "gain_both_db = $gain_db"
alter vgain dc = $gain_db
tran 10p 840n 0 10p
wrdata det_both.dat v(level) v(rfout) v(det)
.endc
.end
