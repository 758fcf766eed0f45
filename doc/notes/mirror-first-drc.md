# First DRC of the bias mirror

The first block-level DRC of bias_mirror (kit deck, branch cells, up to 9836795) reported four kinds of error. The vcc well enclosed the first and last ntap rows by 0.60 um where ThickGateOx needs 0.62 (NW.e1), so the well now reaches 0.7 um past them. The thick oxide of xn3, xn1 and xn2 was 0.85 um apart where 0.86 is the minimum (TGO.e), and the three hv NMOS now share one thick-oxide area. The west tap column overlapped the ptap row under xn3, and the overlapping contacts formed bars that broke the ContBar rules, so the column now starts above the row and is joined to it on Metal1 and pSD.
