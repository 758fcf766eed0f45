bypass_impedance bench, two-terminal impedance of the supply bypass bank

* DC bias at VCC through a resistor far above the bank's impedance
vbias  vb      0       {vdd}
rbias  vb      vcc     1meg

* 1 A test current, so v(vcc) reads in ohms
itest  0       vcc     dc 0 ac 1

xdut   vcc     0       supply_bypass

.control
set num_threads=1
option reltol=1e-4
ac dec 200 100e6 20e9
meas ac z_5g_ohm       find vm(vcc) at=5e9
meas ac z_band_max_ohm max  vm(vcc) from=4.5e9 to=11e9
.endc
.end
