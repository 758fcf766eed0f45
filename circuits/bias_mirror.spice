* ----------------------------------------------------------------------------
* bias_mirror.spice   low-voltage beta-helper mirror with enable
* ----------------------------------------------------------------------------

.subckt bias_mirror nbias en bias vcc gnd

* MOS junction areas are left at 0 so that the kit computes them from w and ng

* programming sinks
xn1   prog   nbias  sw1    gnd   sg13_hv_nmos w=20u   l=2u   ng=10
xn2   mid    nbias  sw2    gnd   sg13_hv_nmos w=2u    l=2u   ng=1

* enable switches
xs1   sw1    en     gnd    gnd   sg13_lv_nmos w=8u    l=0.13u ng=1
xs2   sw2    en     gnd    gnd   sg13_lv_nmos w=2u    l=0.13u ng=1

* pmos sources
* The large devices have 100 um fingers (80 um in xn3) to keep the extracted
* device count down, because every finger extracts as its own device.
xp1   prog   prog   vcc    vcc   sg13_hv_pmos w=200u  l=1u   ng=2    ; 100 uA slews the 5 pF of gate on prog in 40 ns
xp2   ref    prog   vcc    vcc   sg13_hv_pmos w=3000u l=1u   ng=30   ; 1.4 mA, two Qref at 0.7 mA
xp3   bias   prog   vcc    vcc   sg13_hv_pmos w=300u  l=1u   ng=3

* helper followers
* The PMOS follower is a core device with its well at bias, because an hv PMOS
* needs over 0.9 V of Vsg and would leave the mid sink no headroom. None of its
* terminals rises above about 1 V.
xn3   vcc    ref    mid    gnd   sg13_hv_nmos w=160u  l=1u   ng=2
xp4   gnd    mid    bias   bias  sg13_lv_pmos w=24u   l=0.5u ng=4

* reference devices
* Two instances, because the kit draws the npn13G2's area mismatch once for
* each instance and a lone Qref carries a whole draw against the cell's two.
xq1   ref    base   emit1  gnd   npn13G2 Nx=1
xq2   ref    base   emit2  gnd   npn13G2 Nx=1
xre1  emit1  gnd    gnd          rppd w=6u   l=1.05u
xre2  emit2  gnd    gnd          rppd w=6u   l=1.05u
xrb   bias   base   gnd          rppd w=2u   l=22.5u   ; 3 kohm, the cell's ballast and xriso scaled to Nx=2

* loop compensation
xcc   ref    gnd    cap_cmim w=18u l=18u    ; 0.5 pF, phase margin at ff_cold was 47 degrees without it

* pull-down
xrpd  bias   gnd    gnd          rppd w=0.5u l=98u


.ends bias_mirror
