# Extracted device count of the mirrors

The extracted netlist of pa_core at commit eb2693c (`signoff extract signoff/pa_core.toml pa_core`) held 272 MOS devices, because Magic writes every finger as its own device and the mirrors' xp1, xp2, xp3 and xn3 were drawn with 10 to 20 um fingers. The top bench at tt on that netlist took 395 s. The three hv PMOS sources now have 100 um fingers and xn3 has 80 um fingers, with the same total widths, and xs1 is one finger. The same extraction (commit 3a4101e) holds 78 MOS devices, and the top bench at tt takes 153 s with the same gain of 22.08 dB. The wider fingers lower the bias loop phase margin at tt from 55.3 to 51.8 degrees on the extracted core (bias_loop, both trees), which still meets the specification's 45 degrees. A copy of that deck with Qref's schematic name shows most of the loss on the schematic itself (62.6 to 60.2 degrees).
