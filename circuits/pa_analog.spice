* ----------------------------------------------------------------------------
* pa_analog.spice   analog top of the PA driver
* ----------------------------------------------------------------------------

.subckt pa_analog rfin rfout det en_a en_b vcc gnd

* input match
xmatch  rfin  in_a  in_b  gnd                   input_match

* core
xcore   in_a  in_b  out_a out_b common rfout en_a en_b nbias vcc gnd  pa_core

* off-core inductors
xind    out_a out_b common vcc gnd              output_inductors

* always-on reference
xref    nbias vcc gnd                           bias_ref

* output detector
xdet    rfout nbias det vcc gnd                 detector

* supply bypass
xbyp    vcc   gnd                               supply_bypass

.ends pa_analog
