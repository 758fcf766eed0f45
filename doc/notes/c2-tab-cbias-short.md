# C2 tab shorted to ground at the path edge

The first build of the reworked combiner failed the LVS match of `signoff extract signoff/pa_core.toml pa_core` with out_b shorted to gnd. C2 now sits between the two out straps, and its Metal5 tab ran to the outer edge of the out_b strap, which is also the inner edge of path B. The cell's cbias bottom plate (gnd) reaches that edge on Metal5, so the two touched. Both C2 tabs now stop 1 um inside their straps, and the match passes.
