# Core ground ring drop

A DC solve of the present core's gnd metal gave em_margin_min 0.093, with 10.8 mA/um on the Metal1 ring's south-west corner, 18.9 mA/um on the Metal5 ground strap of path A and 3.1 mA a cut in the via stack down to the ring (layout/rules.py at 02f0f24 run by hand outside signoff, on the core that `make layout` draws at 965b94f). The sidecar was written by hand for cell A alone: the two CE emitter-resistor grounds at 11.95 mA each (23.9 mA a cell), with the gnd pin taken as 40 um of the ring at its label. The ring carries the whole cell current to that pin, so the CE grounds sit about 0.55 V above it in metal alone, against the 18 mV that the review's resistance run found. That run may have returned ground through the ptap ring and the substrate node, which was not checked. The redrawn core replaces the ring as gnd pin with wide straps that the level above joins, and its own sidecar will give the figures that count.
