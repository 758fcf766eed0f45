# Ground pin joined to the ring across the enable strap

The first build of the core with its gnd pins on TopMetal2 failed LVS with ena and enb shorted to gnd (signoff extract, before fb620cb). The pin was joined to the substrate ring by a stack from Metal1 to TopMetal2 over the whole height of the path's ground sheet, and that stack cut through the Metal4 straps of en and nbias, which leave the mirror in the same band. The stack now covers only the part of the pin that lies at least 1 um from the other edge pins' straps, and pa_core.py stops if less than 4 um remains.
