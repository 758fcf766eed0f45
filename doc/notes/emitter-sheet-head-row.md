# Emitter sheet crowding at the lower head row

With the ground islands made as tall as the space between the emitter head rows, the rules script (layout/rules.py run by hand on a draft of 3ae9738) put the emitter sheet's Metal3 at 1.874 mA/um, a margin of 1.067, at the east end of CE1's lower head row. Half of each CE emitter current reaches the lower head row through the gaps between the islands, and the taller islands left only the 0.4 um head row under them to spread it. The emitter sheet now reaches down to 0.1 um, the space above the cell's ground bus, so the head row is fed along its whole length. The rules bench at tt at 1214244 gives a Metal3 margin of 1.406 at the same place.
