* ----------------------------------------------------------------------------
* bias_ref.spice   constant-gm plus Vgs/R reference with start-up
* ----------------------------------------------------------------------------

.subckt bias_ref nbias vcc gnd

* MOS junction areas are left at 0 so that the kit computes them from w and ng

* pmos mirror
xp1   ngate  pgate  vcc    vcc   sg13_hv_pmos w=20u  l=1u ng=4
xp2   pgate  pgate  vcc    vcc   sg13_hv_pmos w=20u  l=1u ng=4

* weak-inversion pair, ratio 8
xn1   ngate  ngate  gnd    gnd   sg13_hv_nmos w=20u  l=1u ng=2
xn2   pgate  ngate  source gnd   sg13_hv_nmos w=160u l=1u ng=16

* degeneration
* rppd alone, because its corner spread is 10 % against 14 % for rsil. The
* Vgs/R branch below cancels its positive temperature slope.
xr1   source gnd    gnd          rppd w=1u   l=57.7u

* Vgs/R branch
* The Vgs of xn6 falls with temperature and rises at the slow MOS corner, so
* this current offsets both the PTAT slope and the high rppd at wcs. Core
* devices keep drive under 0.8 V, where two hv Vgs would not fit under 1.4 V.
xp7   drive  pgate  vcc    vcc   sg13_hv_pmos w=20u  l=1u ng=4
xn6   drive  vgs    gnd    gnd   sg13_lv_nmos w=4u   l=2u ng=1
xn7   pctat  drive  vgs    gnd   sg13_lv_nmos w=4u   l=1u ng=1
xr2   vgs    gnd    gnd          rppd w=0.5u l=155.5u
xp6   pctat  pctat  vcc    vcc   sg13_hv_pmos w=20u  l=1u ng=4

* output sum, a tenth PTAT and the rest Vgs/R
* Weighted so that the cells carry about 13.5 mA at ss_cold against 14 mA at
* tt, because the mismatch samples reach 11 % under the nominal cell current.
* A larger PTAT share lowers the cold corners and a smaller one the hot ones.
xp3   nbias  pgate  vcc    vcc   sg13_hv_pmos w=5u   l=1u ng=1
xp8   nbias  pctat  vcc    vcc   sg13_hv_pmos w=45u  l=1u ng=9

* nbias unit device
xn3   nbias  nbias  gnd    gnd   sg13_hv_nmos w=2u   l=2u ng=1

* start-up
* xn5 pulls pgate to ground rather than into ngate, so its drive does not
* collapse as ngate rises and the loop settles from above.
xp4   start  gnd    vcc    vcc   sg13_hv_pmos w=1u   l=5u  ng=1
xn4   start  ngate  gnd    gnd   sg13_hv_nmos w=20u  l=1u  ng=2
xn5   pgate  start  gnd    gnd   sg13_hv_nmos w=2u   l=1u  ng=1

* bypass
xc2   nbias  gnd    cap_cmim w=10u l=10u

* servo compensation
xc3   drive  gnd    cap_cmim w=14u l=14u    ; 0.3 pF, dominant pole of the Vgs/R servo

* wire loads
xcw1  ngate  gnd    cparasitic c=5f
xcw2  pgate  gnd    cparasitic c=5f
xcw3  source gnd    cparasitic c=5f
xcw4  drive  gnd    cparasitic c=5f
xcw5  start  gnd    cparasitic c=5f
xcw6  vgs    gnd    cparasitic c=5f
xcw7  pctat  gnd    cparasitic c=5f

.ends bias_ref
