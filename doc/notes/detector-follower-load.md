# Detector follower under the 10 pF DET load

With DET loaded by 10 pF and 100 kohm, the follower's 20 uA sink slewed DET at 2 V/us, so at -1 dBm output DET read 18 mV higher at 75 ns of a 150 ns level than at its end (stand-alone deck with the detector of 0ef04ab, 5 GHz source at RFOUT, tt). The sink is now 60 uA (xmfol w=12u ng=6), which slews the load at 6 V/us, and the two readings of the new detector differ by at most 1.1 mV at ss_hot in the same deck.
