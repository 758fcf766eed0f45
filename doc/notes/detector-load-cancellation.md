# Detector load cancelled by a PMOS source

A PMOS current source from VCC into the rectifier's load, mirrored from nbias, was tried to take most of the rectifier's quiescent current off the load and so allow a larger load within the 0.2 V quiescent drop. With the net drop near 0.07 V at ss_cold the source sat in triode and acted as a resistor of about 14 kohm across the 39 kohm load, so the least 2 dB step fell from 21 to 10 mV and the response grew steeper as the source left triode (stand-alone deck driving the detector from a 5 GHz source at RFOUT, ss_cold and ss_hot). A source in saturation needs about 0.1 V more drop than the cold headroom allows, so the cancellation was dropped.
