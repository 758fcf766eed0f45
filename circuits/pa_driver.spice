* ----------------------------------------------------------------------------
* pa_driver.spice   PA driver IP, analog top with pa_ctrl
* ----------------------------------------------------------------------------

.subckt pa_driver rfin rfout det ena enb clk rst_n test step1 step0 sample vcc vddd gnd
+ vlogic=1.2

* analog top
xanalog  rfin   rfout  det  en_a  en_b  vcc  gnd        pa_analog

* pin receivers
xrxclk   clk_rx   clk    vddd gnd                        sg13g2_buf_1
xrxrst   rst_rx   rst_n  vddd gnd                        sg13g2_buf_1
xrxena   ena_rx   ena    vddd gnd                        sg13g2_buf_1
xrxenb   enb_rx   enb    vddd gnd                        sg13g2_buf_1
xrxtest  test_rx  test   vddd gnd                        sg13g2_buf_1

* pa_ctrl as its gate-level netlist in Icarus
* The bridges and d_cosim default to 1 ns of delay, and each is cut to a few
* picoseconds so that the kit's cells set the edges. One input threshold
* serves every VDDD because the receivers swing rail to rail, and the output
* bridge swings to vlogic, the bench's VDDD. The image path holds $ROOT,
* which signoff replaces in every file that a deck includes.
abridgein  [clk_rx rst_rx ena_rx enb_rx test_rx] [clk_d rst_d ena_d enb_d test_d] receive
alogic     [clk_d rst_d ena_d enb_d test_d] [en_a_d en_b_d step1_d step0_d sample_d] ctrl
abridgeout [en_a_d en_b_d step1_d step0_d sample_d] [en_a_in en_b_in step1_in step0_in sample_in] drive

.model receive adc_bridge in_low=0.5 in_high=0.5 rise_delay=5p fall_delay=5p
.model ctrl    d_cosim    simulation="ivlng" sim_args=["$ROOT/build/cosim/pa_ctrl.vvp"] delay=10p
.model drive   dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic / 2} t_rise=50p t_fall=50p

* mirror enable drivers
xdrva    en_a     en_a_in    vddd gnd                    sg13g2_buf_2
xdrvb    en_b     en_b_in    vddd gnd                    sg13g2_buf_2

* tester outputs
xdrvs1   step1    step1_in   vddd gnd                    sg13g2_buf_4
xdrvs0   step0    step0_in   vddd gnd                    sg13g2_buf_4
xdrvsmp  sample   sample_in  vddd gnd                    sg13g2_buf_4

.ends pa_driver
