# Cell current spread over corners (superseded at b187e46)

The first bias gave 13.07, 10.32, 11.63 and 14.78 mA per cell at tt, ss_cold, ss_hot and ff_cold (sparam operating point at 8352463), so ss_cold sat below the 11.5 mA floor and the spread of 1.43 filled the whole window. The reference resistor was 60 % rsil, whose corner spread is about 14 % against 10 % for rppd, and the pair ran in moderate inversion, so the current went as about 1/R^1.3 and the resistor corner alone moved it by a factor of 1.37. The resistor is now rppd alone, and a Vgs/R branch carries two thirds of the output current. Its Vgs rises at the slow MOS corner and falls with temperature, which cancels both the high rppd at wcs and the PTAT slope. The cells now carry 14.03, 12.31, 13.53 and 14.26 mA (dcpower, a785df7), a spread of 1.16.
