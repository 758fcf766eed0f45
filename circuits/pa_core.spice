* ----------------------------------------------------------------------------
* pa_core.spice   drawn core, two cells with biases and combiner
* ----------------------------------------------------------------------------

.include unit_cell.spice
.include bias_mirror.spice
.include vcas_divider.spice
.include combiner.spice

.subckt pa_core in_a in_b out_a out_b common rfout ena enb nbias vcc gnd

* path A
xcella  in_a  bias_a vcas out_a  gnd            unit_cell
xmirra  nbias ena    bias_a vcc  gnd            bias_mirror

* path B
xcellb  in_b  bias_b vcas out_b  gnd            unit_cell
xmirrb  nbias enb    bias_b vcc  gnd            bias_mirror

* cascode base
xvcas   vcc   vcas   gnd                        vcas_divider

* combiner capacitors and isolation resistor
xcomb   common out_a out_b rfout gnd            combiner

.ends pa_core
