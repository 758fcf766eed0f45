* ----------------------------------------------------------------------------
* unit_cell.spice   npn13G2 cascode gain cell
* ----------------------------------------------------------------------------

.subckt unit_cell in bias vcas out gnd

* input dc block
xcin1  in    base1  cap_cmim  w=31u l=31u        ; 1.45 pF, one per base so each ballast stays its own
xcin2  in    base2  cap_cmim  w=31u l=31u

* bias feed bypass
* The mirror's follower output turns inductive at GHz, and through the
* ballast it gave the cell a negative input resistance near 7.6 GHz. This
* capacitor holds the bias port at RF ground; 3 pF was the least that kept mu
* above 1. xriso keeps the capacitor off the follower, which had only 29
* degrees of loop phase margin driving it directly.
xriso  bias  biasf  gnd  rppd  w=2u  l=1.27u     ; 200 ohm for Nx=20, 2 kohm of the Qref pair's base
xcbias biasf gnd    cap_cmim  w=52u l=52u        ; 4.1 pF, 3.7 pF at the low cap corner

* base ballast
xrb1   biasf base1  gnd  rppd  w=2u  l=1.27u     ; 200 ohm for Nx=10, 1 kohm of the Qref pair's base
xrb2   biasf base2  gnd  rppd  w=2u  l=1.27u

* common-emitter pair
xqe1   mid   base1  emit1  gnd  npn13G2  Nx=10   ; 7 mA, 0.7 mA per Nx
xqe2   mid   base2  emit2  gnd  npn13G2  Nx=10
xre1   emit1 gnd    gnd  rppd  w=40u l=0.61u     ; 5.7 ohm, 40 mV at 7 mA, 10x below each Qref
xre2   emit2 gnd    gnd  rppd  w=40u l=0.61u

* common-base pair
xqc1   out   vcas   mid    gnd  npn13G2  Nx=10
xqc2   out   vcas   mid    gnd  npn13G2  Nx=10

* output damping
* The RC keeps mu above 1 from 13 to 20 GHz, where the undamped cascode output
* sits near |S22| = 1. A CB base stopper was run first and made mu worse.
xrd    out   damp   gnd  rppd  w=1u  l=0.89u     ; 300 ohm
xcd    damp  gnd    cap_cmim  w=5.75u l=5.75u    ; 50 fF, costs 0.3 dB at 5 GHz

* cascode base bypass
xcb1   vcas  gnd    cap_cmim  w=28u l=28u        ; 2.36 pF together, 2.1 pF at the low cap corner
xcb2   vcas  gnd    cap_cmim  w=28u l=28u


.ends unit_cell
