# Band of the model's resonator

The transistors' S21 at tt falls from 23.0 dB at 5 GHz to 6.2 dB at 1 GHz, and to -4.1 dB at 10 GHz, where the combiner's second-harmonic trap sits (AC run of the model bench at tt, 2bd5902). A resonator fitted to that sweep from 1 to 10 GHz missed by up to 0.8 dB between 3 and 8 GHz, and a notch for the trap fitted with it still missed by up to 0.9 dB there, because the low side falls faster than one second-order section and the notch traded against f0 (fits on the same AC deck at tt, working tree that was committed as 2bd5902 before 2bd5902). The model therefore keeps one resonator, fitted from 2 to 8 GHz only. It follows the transistors within 0.4 dB from 2.5 to 7.5 GHz at tt and ff_cold, within 0.52 dB at ss_cold and ss_hot, and within 1.0 dB at 8 GHz, but it holds far too much gain below 2 GHz and above 8 GHz (make model-curves at 2bd5902). Runs that lean on the model away from 5 GHz must stay inside that band.
