# Noise deck operating point under mismatch

In the sign-off run of the model bench, 5 of the 20 seeded samples at tt gave no figure, so
harmonic_dwa has 15 values. All five stopped in the static .noise deck of int1
(`benches/model_blocks.py`, `noise_deck`):

- Samples 5, 6, 11 and 14: the operating point of the p1 (sampling) .noise analysis did not
  converge. gmin stepping and source stepping both failed, and .noise has no transient fallback,
  so the deck found no plot `noise3` and ngspice ended with an error.
- Sample 17: the p2 operating point converged with the common mode of x1 at 0.549 V, 1.2 mV
  outside the ±50 mV window that the deck requires around vcm, so the bench stopped.

The nominal runs at tt, ss_cold and ff_hot and the other 15 draws converged. We have not fixed
this yet. The likely remedy is to give the static deck the operating point of a short transient
(as the whole-modulator decks do with their supply ramp) instead of a bare DC solution, and to
judge the common mode against the draw's own CMFB level rather than a fixed window.
