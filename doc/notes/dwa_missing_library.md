# Missing d_cosim library

With the path in the d_cosim model pointing at no file, ngspice printed "Cannot open shared library" and "d_cosim failed to load simulation binary", ran the whole transient and exited with code 0. Every output of dwa_logic stayed low, which a loop reads as code 0 with no unit selected. The cosim test therefore checks that the library exists, fails on either message, and compares every code and selection with its reference, so a missing library cannot pass. doc/dwa.md asks the same of every bench that uses the logic.
