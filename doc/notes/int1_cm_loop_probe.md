# CM loop probe at the wrong node

The first int1_stability run broke the common-mode loop at the cmfb gate node. It read a loop gain of about 48 with a phase of -180 degrees across the band, which would mean positive feedback, while the transient benches showed a well-behaved output common mode.

The output common mode also returns through Cf1 to the inputs of the PMOS pair, whose common-mode shift moves the tail node and, through the tail output conductance, the current in both mirrors. This inner loop is positive, with a gain estimated at about 12 at tt from the voltage-injection reading. Broken at cmfb, it sits inside the measured path and flips the sign of the reading.

The bench now breaks the CM loop at the two OTA outputs with a common-mode Tian probe, where the CMFB path and the inner path meet. It reads a positive loop gain of about 430 at 1 kHz and 86.8 degrees in p1 at tt (schematic, `signoff sim signoff/tailorsigma.toml int1_stability --corner tt`).
