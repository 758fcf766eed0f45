# Trap fault seen by the model

The planted fault tests/faults/c3_trap_at_fundamental.patch drops the factor 4 of the second harmonic from C3 in design/combiner.py, so each branch trap resonates at 5 GHz and blocks the fundamental. Besides failing the flatness row, it moves the model, because the model bench fits its parameters to the transistors of the same circuit. The model bench was run at tt with the patch applied, the combiner written again and the core redrawn (`signoff sim signoff/pa_driver.toml model --corner tt --samples 0` in a scratch worktree of 84529fc), and beside it on the clean circuit (817be18, the same circuits with the detector clamp added). The fitted gain fell from 16.93 dB to 4.18 dB, the fitted output P1dB from 9.91 dBm to -10.13 dBm and the resonator's centre from 5.15 GHz to 4.10 GHz. The bench then stopped with "0 dBm lies beyond the saturated output of -6.44 dBm", because the hd2 row reads the model at 0 dBm output, so the faulty circuit gives no model_agreement or hd2 figure at all.
