# Model records differ between simulators

The first model wrote different records from Verilator and Icarus for the same settings. The codes of a 2^16-point sine agreed, but about a third of the u values differed in their last bits (up to 2.4e-14 V). Verilator had evaluated `2.0 * PI * tone_bin * n / samples` with `tone_bin * n` grouped as an integer product, and Icarus strictly from the left as numpy does. The difference is far below any decision, but the noiseless loop is chaotic enough that one flipped comparison changes every later code, so it could not be left.

The model now reduces the phase to one period in integers, `(tone_bin n) mod samples`, before any real arithmetic. Both simulators then write identical records, with and without noise, and `tests/test_model.py` compares them. The u values lie within 1e-12 V of `sigma.loop.sine`.

Icarus 13 also stopped with a segmentation fault while loading the first model, in the compile step of `.size()` on a queue declared inside an automatic function. The parameter names are now added to a fixed array one by one, without a queue.
