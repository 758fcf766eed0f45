# Damping resistor of the supply bypass under the PCell's least length

When supply_bypass was first drawn, the kit's rppd PCell refused the schematic's w=4u l=0.41u, printed "Length < 0.5" and drew a 0.5 um body, so each drawn damping resistor would have been 49.9 ohm against the 44.1 ohm simulated (an op run of the kit's rppd model at tt). LVS does not compare resistor bodies, so the difference would have passed unseen. The damping resistors are now w=4.5u l=0.5u, 44.3 ohm at tt by the same run, and the layout script reads them from the schematic (layout/supply_bypass.py at 50f2306).
