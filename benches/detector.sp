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

* output power targets in dBm
* A level settles in five hold time constants (11 ns at ss_hot), so each
* holds 70 ns, and the first 100 ns while the cells take up the tone.
.param dwell = 70n
.param first = 100n
.csparam tstop = {first + 6 * dwell}
vlevel level   0       pwl(
+ 0 -13                             {first} -13
+ {first + 1p} -11                  {first + dwell} -11
+ {first + dwell + 1p} -9           {first + 2 * dwell} -9
+ {first + 2 * dwell + 1p} -7       {first + 3 * dwell} -7
+ {first + 3 * dwell + 1p} -5       {first + 4 * dwell} -5
+ {first + 4 * dwell + 1p} -3       {first + 5 * dwell} -3
+ {first + 5 * dwell + 1p} -1       {first + 6 * dwell} -1
+ )

* 5 GHz tone from 50 ohm, set back by the small-signal gain of the state
vgain  gain    0       dc 0
brf    source  0       v = 0.632456 * pow(10, (v(level) - v(gain)) / 20) * sin(2 * 3.141592653589793 * 5e9 * time)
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

* enabled level, read back from the deck's own source
op
let von = v(ena_src)
set von = "$&von"

* quiescent drop on the rectifier's load, no RF
let drop = v(vcc) - v(xdut.xdet.col)
echo "load_drop_v = $&drop"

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
tran 10p $&tstop 0 10p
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
tran 10p $&tstop 0 10p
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
tran 10p $&tstop 0 10p
wrdata det_both.dat v(level) v(rfout) v(det)
.endc
.end
