# Detector low step at hot (superseded at 91695de)

The rectifier's output follows the amplitude over Vt, so at 85 C the step from -12 to -10 dBm takes a smaller share of the fall, and ss_hot had the weakest lowest step. Half of the load resistor is now rsil (+3100 ppm/K), which raises the conversion gain by about 20 % from cold to hot, and a 1 pF capacitor at the rectifier's emitter makes it follow the peak. The lowest 2 dB step is now 13.6 to 14.3 mV/dB at every corner (detector, a785df7).

Superseded at 91695de, where the emitter capacitor became 27 fF and the load three quarters rsil behind a tap divider (detector-tap-divider.md).
