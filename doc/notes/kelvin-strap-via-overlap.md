# Via2 bars where the Kelvin strap crosses the cell boundary

The first DRC of the redrawn core gave twelve V2.a errors on the Kelvin strap at the mirror's east edge (signoff run --only drc, before fb620cb). The strap was drawn as a Metal2 to Metal3 stack in the mirror and again in the path, and the two via arrays overlapped with different offsets, so cuts merged into bars. The via helper leaves out crowding cuts only within one cell. The path's piece is now plain Metal2 and Metal3 with its own via array clear of the mirror's edge.
