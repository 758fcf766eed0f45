# Cascode base from a resistor divider

The stack table allows Vcas either 58 to 75 mV under VCC or tracking Vbe(CB) + 0.40 V. A tracking generator puts Vcas near 1.35 V at -40 C, so its current source would have about 50 mV of headroom under a 1.4 V supply, which does not fit at ss_cold. Vcas is therefore taken from an rppd divider. The first divider, 300 ohm over 8.2 kohm, was inside the window with the first bias, but once the cells carried their full current it set Vcas 79.0 mV under VCC at ss_hot, because the CB base currents of both cells flow in the top resistor and add 30 mV there. The divider is now 180 ohm over 4.5 kohm (0.32 mA at 1.5 V), which cuts the base-current share by 0.6 and moves the ratio up to keep ss_cold inside the window. Vcas now sits 65.2, 60.2, 71.2 and 66.3 mV under VCC at tt, ss_cold, ss_hot and ff_cold, read from the sparam operating point with a print of v(vcas) added to a scratch copy of the bench at a8b4531.

The load line was lowered later, and the top resistor is now 90 ohm so that the CE trough holds its floor at ss_cold (doc/notes/cell-load-line.md).
