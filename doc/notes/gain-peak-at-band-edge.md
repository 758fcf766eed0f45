# Gain peak at the band's low edge at the slow corners

With the cells' load line near 40 ohm, S21 is flat to within about 0.8 dB from 4.3 to 6.5 GHz, and the s21_peak row reads the frequency of its highest point. On the merged circuit that point lies at 4.467 GHz at ss_hot, just under the row's 4.5 GHz floor (sparam at ss_hot, 817be18), and at 4.72 GHz at tt and 4.99 GHz at ff_cold on the load-line commit (sparam, 8360163). The L-match in each branch is a low-pass section, so the real part of the collector load falls slowly through the band, and the high cap corner of the slow corners moves the whole response down by about 5 %.

Three changes were tried on scratch copies at 8360163 with the detector of 91695de. Lcell tuned to 5.25 GHz (0.810 nH) lifted the upper end of the plateau, and the peak moved to 6.03 GHz at ss_hot and 6.17 GHz at tt. Lcell tuned to 5.1 GHz (0.860 nH) gave 4.54 GHz at ss_hot and 4.78 GHz at tt but 6.46 GHz at ff_cold, where the plateau then stands 0.1 dB over the band. A shift of the whole network by 4 % would centre ss_hot, but the wide sweep at ff_cold falls 1.2 dB from 4.99 to 4.27 GHz, so ff_cold's flatness would pass 1 dB. Lcell stays at 0.893 nH and the row stays open, because a fix needs a match whose real part does not fall through the band.
