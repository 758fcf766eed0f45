* ----------------------------------------------------------------------------
* detector.spice   HBT envelope detector at the 50 ohm output
* ----------------------------------------------------------------------------
*
* MOS junction areas and perimeters are left at 0, so the kit computes them.

.subckt detector rf nbias det vcc gnd

* current sinks from nbias
xmfol  det    nbias  gnd   gnd sg13_hv_nmos w=12u   l=2u ng=6    ; 60 uA, slews 10 pF on DET at 6 V/us
xmsh   nshift nbias  gnd   gnd sg13_hv_nmos w=9.75u l=2u ng=4    ; 50 uA, sets the level shift

* bias diode, replica of the rectifier
* rhigh falls with temperature, so the rectifier current rises with it and
* makes up the conversion gain that the larger Vt takes away at hot.
xrbias vcc    vbias  gnd   rhigh w=0.5u l=45u                    ; 146 kohm, 5.3 uA at tt
xqb    vbias  vbias  eb    gnd npn13G2 Nx=1
xreb   eb     gnd    gnd   rhigh w=1.5u l=1.7u
xcb    vbias  gnd    cap_cmim w=15u l=15u
xrbb   vbias  base   gnd   rhigh w=0.5u l=10u                    ; isolates the tap from the replica

* tap divider and rectifier
* The base takes 0.48 of RFOUT, so the reverse VEB stays under 0.8 V up to
* 2.0 V peak at RFOUT (the emitter holds near the peak, the base swings down).
xctap  rf     base   cap_cmim w=8u l=8u                          ; 97 fF
xcsh   base   gnd    cap_cmim w=7.5u l=7.5u                      ; 86 fF, with the base's own 20 fF
xq1    col    base   e1    gnd npn13G2 Nx=1
xre1   e1     gnd    gnd   rhigh w=1.5u l=1.7u                   ; 1.7 kohm, light degeneration for gain
xce    e1     gnd    cap_cmim w=4.2u l=4.2u                      ; 27 fF, a larger one raises the reverse VEB

* saturation clamp
* Past the detector's range the rectifier pulled its load to 0.2 V, and in
* that deep saturation its self-heating stalled the transient at ff_cold under
* a 2:1 VSWR. The follower holds the load node near I*R2 (0.35 to 0.45 V),
* some 0.4 V under its lowest level inside the range, where it is off.
xrcl1  vcc    vcl    gnd   rhigh w=0.5u l=15.4u                  ; 50 kohm, 5 uA at tt
xrcl2  vcl    dcl    gnd   rhigh w=0.5u l=27.7u                  ; 90 kohm, sets the clamp level
xqdcl  dcl    dcl    gnd   gnd npn13G2 Nx=1                      ; cancels the clamp's own Vbe
xqcl   vcc    vcl    col   gnd npn13G2 Nx=1

* load and hold
xrcp   vcc    cmid   gnd   rppd w=1u l=27u                       ; 7.0 kohm
xrcs   cmid   col    gnd   rsil w=0.5u l=1730u                   ; 23.3 kohm of rsil, so the gain rises with temperature
xch    col    gnd    cap_cmim w=9u l=9u                          ; 0.12 pF, with the rsil's own capacitance 5 to 11 ns

* level shift
* xq3 draws from the load half of what xq4 takes, (VCC - Vbe)/Rsh less the
* xmsh current, which cancels VCC in the follower output. It is off at ss_cold.
xrsh   vcc    nsm    gnd   rppd w=1u l=39u
xrsh2  nsm    nshift gnd   rsil w=0.5u l=370u                    ; Rsh 15.1 kohm, half the load and of its make
xq4    nshift nshift gnd   gnd npn13G2 Nx=2
xq3    col    nshift gnd   gnd npn13G2 Nx=1

* buffer
xq2    vcc    col    det   gnd npn13G2 Nx=8                      ; large, for a low Vbe at ss_cold

* wire loads
xcw1   base   gnd    cparasitic c=15f
xcw2   col    gnd    cparasitic c=10f
xcw3   vbias  gnd    cparasitic c=5f
xcw4   nshift gnd    cparasitic c=5f
xcw5   e1     gnd    cparasitic c=5f
xcw6   det    gnd    cparasitic c=10f
xcw7   vcl    gnd    cparasitic c=5f

.ends detector
