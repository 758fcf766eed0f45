# Combiner wire loads refused by the core's LVS

The first LVS of pa_core (`signoff run signoff/pa_core.toml --only drc,lvs`, branch core, up to ba12ecb) failed before any match, because the schematic still held the combiner's estimated wire loads xcomb/xcw_out_a, xcw_out_b and xcw_common, which are ideal capacitors that cannot be drawn. They were typed into combiner.spice by design/combiner.py as stand-ins for wiring that the extracted core now carries itself. The core needs no change for this, and the loads are dropped where combiner.spice is generated. With them removed in a scratch copy of the circuits, the drawn core matched (69 devices and 11 ports after merging).
