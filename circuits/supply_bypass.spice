* ----------------------------------------------------------------------------
* supply_bypass.spice   damped cap_cmim bank on on-chip VCC
* ----------------------------------------------------------------------------

.subckt supply_bypass vcc gnd

* undamped bank
* Holds VCC under 2 ohm from 4.5 to 11 GHz; 6 pF a plate keeps each side
* under 64 um.
xcu1  vcc   gnd   cap_cmim w=63.25u l=63.25u     ; 6.0 pF
xcu2  vcc   gnd   cap_cmim w=63.25u l=63.25u
xcu3  vcc   gnd   cap_cmim w=63.25u l=63.25u
xcu4  vcc   gnd   cap_cmim w=63.25u l=63.25u

* damped bank
* Each plate has its own rppd, 44 ohm, so the eight sections act as 48 pF
* behind 5.5 ohm, near the bond wire's sqrt(L/C). Without them the 1 nH wire
* and the bank ring near 0.7 GHz at well over 10 ohm.
xrd1  vcc   vd1   gnd  rppd w=4.5u l=0.5u        ; 44 ohm, the PCell's least length
xcd1  vd1   gnd   cap_cmim w=63.25u l=63.25u
xrd2  vcc   vd2   gnd  rppd w=4.5u l=0.5u
xcd2  vd2   gnd   cap_cmim w=63.25u l=63.25u
xrd3  vcc   vd3   gnd  rppd w=4.5u l=0.5u
xcd3  vd3   gnd   cap_cmim w=63.25u l=63.25u
xrd4  vcc   vd4   gnd  rppd w=4.5u l=0.5u
xcd4  vd4   gnd   cap_cmim w=63.25u l=63.25u
xrd5  vcc   vd5   gnd  rppd w=4.5u l=0.5u
xcd5  vd5   gnd   cap_cmim w=63.25u l=63.25u
xrd6  vcc   vd6   gnd  rppd w=4.5u l=0.5u
xcd6  vd6   gnd   cap_cmim w=63.25u l=63.25u
xrd7  vcc   vd7   gnd  rppd w=4.5u l=0.5u
xcd7  vd7   gnd   cap_cmim w=63.25u l=63.25u
xrd8  vcc   vd8   gnd  rppd w=4.5u l=0.5u
xcd8  vd8   gnd   cap_cmim w=63.25u l=63.25u

.ends supply_bypass
