# HD2 of the model near compression

The model's second-order term rises 1 dB for each dB of output, so it holds the transistors' HD2 at 0 dBm output, where the hd2 row reads it, but not near compression. At 6.7 dBm output the transistors give -45.9 dBc at tt and the model -54.2 dBc, and at the top of the bench's sweep the gap is 17 to 21 dB at every corner, with the transistors at -24.7 to -33.5 dBc (make model-curves at 2bd5902). The second harmonic of the cells grows faster once their swing clips, which a fixed second-order coefficient cannot follow. The model's HD2 is not to be used above about 3 dBm output until the term is given a drive dependence fitted from those levels.
