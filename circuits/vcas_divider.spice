* ----------------------------------------------------------------------------
* vcas_divider.spice   cascode base voltage under VCC
* ----------------------------------------------------------------------------

.subckt vcas_divider vcc vcas gnd

* divider
xrtop  vcc   vcas  gnd  rppd  w=3.34u l=0.89u    ; 90 ohm, Vcas 30 to 35 mV under VCC for the CE trough at ss_cold
xrbot  vcas  gnd   gnd  rppd  w=1u    l=17.02u   ; 4.5 kohm, 0.32 mA at 1.5 V

.ends vcas_divider
