# pa_ctrl first off state

The first run of the logic bench found the first off state of every test one cycle short, 15 cycles with SAMPLE in the 15th, while every later state held 16 (445 failed checks of 7476, logic bench, pa_ctrl as at commit ac845ad, working tree that was committed as 3072a66). The counters were cleared while TEST was low, but they counted on the same edge that handed the enables to the sequencer, so the off state began at dwell 1. A register, running, now carries the synchronised TEST one cycle further, and the counters stay clear on the handover edge, so the off state starts at dwell 0. The bench then reported no failure in 7490 checks.
