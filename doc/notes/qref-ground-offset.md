# Qref ground offset

The rules script on the core drawn at f7049af (layout/rules.py run by hand with the DC sidecar) put each Qref's emitter ground 1.12 mV over the mean of its cell's two CE emitter grounds (qref_offset_a_mv 1.1212, qref_offset_b_mv 1.1209), against the row's 1 mV. The node voltages of that solve, read out of its mesh by a scratch script, show that about 0.6 mV fell across the single row of Via1 cuts under each Qref ground head and about 0.7 mV along the 1.65 um Metal2 and Metal3 strap. The Qref current also lifted CE1's ground 0.73 mV over CE2's, because it leaves through CE1's islands. The taller ground islands that mend the current density at the Kelvin join halved that lift and gave 0.49 mV on a draft of 3ae9738, and the strap's Metal3 was then widened where the layer was free, up to xq1's collector stack over the Qref pair (8.5 um) and across the gap to the cell. The rules bench at tt at 1214244 gives qref_offset_max_mv 0.1714. Note that the CE taps lie on Metal1 and include the drop of about 1.3 mV across the strip's Via1 cuts, which the Kelvin join on Metal2 does not see, so a change to those cuts moves the offset as much as one to the strap.
