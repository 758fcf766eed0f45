supply bench, on-chip VCC impedance through the bond wire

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

* 50 ohm terminations
rin    rfin    0       50
rload  rfout   0       50

* 1 A test current into on-chip VCC, so v(vcc) reads in ohms
itest  0       vcc     dc 0 ac 1

xdut   rfin rfout det ena enb vcc 0  pa_analog

.control
set num_threads=1
option reltol=1e-4
ac dec 200 100e6 20e9
meas ac z_band_max_ohm max vm(vcc) from=4.5e9 to=11e9
meas ac z_peak_ohm     max vm(vcc) from=100e6 to=20e9
let zmag = vm(vcc)
let at_peak = zmag ge vecmax(zmag)
let z_peak_ghz = mean(real(frequency) * at_peak) / mean(at_peak) / 1e9
echo "z_peak_ghz = $&z_peak_ghz"
.endc
.end
