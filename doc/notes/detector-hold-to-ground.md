# Detector hold capacitor tied to VCC (superseded at 91695de)

On-chip VCC carries a 5 GHz ripple of about 58 % of the output amplitude (156 mV at -1 dBm output), set by the 1 nH bond wire. With the hold capacitor tied to VCC, the rectifier's collector followed that ripple and the rectifier saturated at the base peaks, which cut the fall from -12 to -2 dBm to 0.22 V on the full circuit against 0.27 V in a stand-alone deck with an ideal supply. The 1.5 pF hold capacitor now goes to ground, and the full circuit gives 0.271 V at tt.

Superseded at 91695de, where the hold capacitor (still to ground) became 0.12 pF with a 30.3 kohm load (detector-tap-divider.md).
