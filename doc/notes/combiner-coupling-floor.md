# Combiner coupling at the floor of its grid (superseded at 75bea71)

The rule for k picks the largest coupling whose least isolation over 4.5 to 5.5 GHz keeps the 15 dB design aim at both cap corners. With the Q 10 coil model and the second-harmonic trap the isolation falls as k rises, and only the lowest grid point, k = 0.05, keeps the aim (15.2 dB at the cap corners, 17.8 dB at nominal caps, from design/combiner.py). The rule therefore lands on the floor of its grid, and a coil with more coupling would need the corner floor of 12 dB instead of the aim. The isolation bench gives 15.25 dB at tt.

At 75bea71 the rule became the largest k from 0.30 up that keeps 11 dB on the isolation bench at its worst corner (doc/notes/combiner-coupling.md).
