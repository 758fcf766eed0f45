# Rectifier without an emitter capacitor

A rectifier with no emitter capacitor and 1.1 kohm of degeneration was tried, to keep the emitter from holding the peak and so take more of RFOUT on the base. At the rugged drive the rectifier saturated, its base-collector junction pulled the base's mean level down through the tap capacitor, and the reverse VEB still reached 1.91 V at 2.0 V peak at RFOUT with 0.82 of RFOUT on the base (stand-alone deck, ss_hot, 1.6 V). With 3.6 kohm of degeneration and 0.57 of RFOUT the same variant gave a lowest 2 dB step of 12 mV, the least of the variants, so the rectifier keeps a small emitter capacitor (27 fF) and the divider sets 0.48 of RFOUT on the base.
