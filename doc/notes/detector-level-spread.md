# Detector output level over corners (superseded at 91695de)

Quiescent DET was VCC - Vbe less a fixed drop on the load, which spread it from 0.48 to 0.67 V over the corners and put it above the 0.55 V top of the DET range at tt and ff_cold. A diode-mirror sink (xq4 and xq3), fed by a resistor from VCC and offset by a sink from nbias, now draws (VCC - Vbe)/Rsh less that offset from the load, which cancels VCC and Vbe. It turns itself off at ss_cold, where the headroom is needed. Quiescent DET is now 0.484 to 0.508 V at the four corners (dcpower, a785df7).

Superseded at 91695de, where the level shift keeps its make with Rsh at half the load and a 2:1 mirror, and quiescent DET is 0.50 to 0.55 V at the four corners in the stand-alone deck of detector-tap-divider.md.
