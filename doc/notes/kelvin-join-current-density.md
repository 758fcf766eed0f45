# Current density where the Kelvin strap joins the CE ground

The rules script on the core that `make layout` drew at f7049af (layout/rules.py run by hand with the DC sidecar) gave em_margin_min 0.995, on Metal2 where the Kelvin strap meets CE1's emitter ground strip (2.01 mA/um against 2), with Via2 at 1.066 and Via3 at 1.103 in the first ground island beside it. The strip's Metal2 was only as tall as the Metal1 strip under it (0.96 um), and the Qref pair's 1.65 mA entered at its west end on top of the cell current that the first island collects, through 8 cuts a via level. The strip's Metal2 now fills the space between the emitter head rows (2.06 um) and each island is as tall, with four rows of cuts (16 a level). The rules bench at tt at 1214244 gives em_margin_min 1.25, set by TopVia2 over the CB collectors, which was not changed, and the islands' Via2 at 2.12.
