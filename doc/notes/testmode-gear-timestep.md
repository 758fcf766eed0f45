# testmode stopped under gear at 1e-4

A scratch copy of the testmode deck with method=gear, reltol=1e-4, 5 ps steps and trtol at 7 stopped at 40 ns with "Timestep too small" at the VDDD source, on the first falling clock edge after the enables were taken in (testmode at tt, working tree that was committed as 1a1c28d). The same deck ran with the levelling loop's current held at zero, and it ran with trtol left at the 1 that ngspice sets for XSPICE devices, so the stop depends on the loop's coupling to RFOUT together with the looser truncation check. The bench uses method=trap at reltol=1e-3 with 10 ps steps, which ran at all four corners, and the gear reference keeps trtol at 1.
