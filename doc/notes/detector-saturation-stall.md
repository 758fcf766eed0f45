# Detector rectifier stalled in saturation under a 2:1 VSWR

With the divided tap in place, the rugged bench at ff_cold and 1.6 V still stopped on two of its five loads, with "timestep too small" in the rectifier xq1 at 20.6 ns (90 degrees) and in cell B's CE device at 33.1 ns (270 degrees), and the tt run completed (rugged at 84529fc). Past the detector's range the rectifier pulled its load node to 0.2 V, so it sat in deep saturation with its base-collector junction forward at every peak, and its self-heating model stalled in the cold although its currents stayed under 1 mA. A 200 ohm base resistor, tried in a scratch copy of the 90 degree run, still stopped at 22.8 ns, and softer 2 ns steps of the drive stopped on the 270 degree load at 12.0 ns. A follower clamp now holds the load node near 0.43 V at ff_cold, some 0.4 V under its lowest level inside the detector's range, and both loads then ran to the end in the scratch copies. The whole rugged bench then completed at ff_cold with a peak VCE of 2.33 V on the CB devices and 0.29 V of reverse VEB, and the detector's slopes and steps at ff_cold and ss_hot were unchanged to 0.1 mV.
