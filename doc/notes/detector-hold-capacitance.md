# Detector hold time constant and the rsil load

A 45 kohm load, three quarters of it rsil, with a 0.45 pF hold capacitor gave a hold time constant of 38.7 ns at ss_hot, at the 40 ns limit, in the stand-alone deck that drives the detector from a 5 GHz source (level steps to and from -2 dBm output). The 2.6 mm of 0.5 um rsil carries some 0.2 pF of its own capacitance, so a smaller hold capacitor alone could not bring the constant far down. The load was cut to 30.3 kohm with the rectifier current raised by half and the degeneration cut in step, which keeps the slope within 1 mV of a step, and with a 0.12 pF hold capacitor the constant is 10.7 ns at ss_hot.
