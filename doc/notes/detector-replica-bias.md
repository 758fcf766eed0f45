# Detector replica bias starved by its PMOS mirror (superseded at 91695de)

The first detector fed its replica diode from an hv PMOS mirror of 4u/2u devices. That diode needs about 1.3 V of source-gate voltage for 10 uA at tt, and more at ss_cold, so it pulled its NMOS sink into triode (pgate at 0.16 V at tt) and the rectifier's bias was wrong. The mirror is replaced by one 86 kohm rppd from VCC to the replica diode, whose current rises with VCC - Vbe and so also helps hold the DET level across corners.

Superseded at 91695de, where the replica is fed by 146 kohm of rhigh, so the rectifier current rises with temperature (detector-tap-divider.md).
