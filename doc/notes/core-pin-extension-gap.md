# Gap between a path pin and its extension

The first DRC of pa_core with the drawn paths (branch core, up to ba12ecb) reported M4.b and M5.b at the far edge of both paths, where a 0.03 um sliver of space lay between each pin and the metal that carries it out. The extension started at the path's bounding box, which some implant of a kit cell widens by 0.03 um past the pins. Every extension now starts at the centre of its pin and so overlaps it.
