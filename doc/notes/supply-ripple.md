# Supply ripple at 5 GHz (superseded at 75bea71)

The detector work showed that on-chip VCC carries a 5 GHz ripple of about 58 % of the output amplitude, because the only path from the feed inductor to RF ground is the 1 nH bond wire. An on-chip bypass of 10.8 pF with a damped 29 pF bank was tried in a scratch copy: S21 at tt rose from 17.39 to 18.17 dB, but the flatness from 4.5 to 5.5 GHz went from 0.86 to 1.06 dB, over the 1 dB limit, because the output network was centred with the bond wire in it. The bypass is not in the design, and it stays on the open list until the output network is centred with VCC at RF ground.

At 75bea71 supply_bypass was placed on the on-chip VCC and the output network centred against it (doc/notes/supply-bypass-size.md, doc/notes/output-network-centring.md).
