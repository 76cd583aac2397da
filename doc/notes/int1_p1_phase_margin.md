# Phase margin of the p1 network

In p1 the sampling array is off the virtual ground, so beta rises to about 0.9 and OTA1 crosses over about twice as high as in p2. The first int1_stability run at tt gave 54.7 degrees in p1 against the 60 degrees of the row, with NMOS mirrors of 30 and 60 um2 and 1 pF bench stand-ins for the summer and int2. The p2 network had more than 80 degrees.

Two changes brought the p1 margin back:

- The mirrors went back to 15/1 um diodes with 30/1 um outputs. This gave 67.6 degrees with the bench stand-ins and 60.1 degrees once the summer and int2 were instantiated as loads.
- A differential load of 0.5 pF (two 250 fF cap_cmim units between x1p and x1n) is placed on the outputs. It lowers the p1 crossover without loading the CM loop, and gave 70.8 degrees. It lowers the p2 crossover as well, which the settling row can afford at tt and ff_hot but only just at ss_cold.

The mirrors were later lengthened to 12/1.5 and 24/1.5 um to meet the offset row, which cost about 5 degrees.

With these changes ff_hot still missed the row at 58.8 degrees, and a larger fixed load pushed ss_cold settling past 0.1 % (0.125 % at ss_cold with 0.75 pF, a run made before the input switches were enlarged). We therefore added a second 0.5 pF differential load that is switched onto the outputs in p1 only, where it costs nothing in the integration. It holds the x1 of the previous p1, so x1 takes a kick at each p1 rise. In a one-transient copy of the int1_settling deck at tt (schematic, a 0.3 V step of x1 in the cycle before) the kick was 0.16 V, x1 was back within 1 mV after 20 ns, and it stayed within 0.1 mV from 50 ns into p1 until p1 fell, well before pl.

With the summer and int2 loads of the current tree the final schematic gives:

| corner | pm_deg | cm_pm_deg | gbw_mhz | p1 crossover (MHz) | p2 crossover (MHz) |
|---|---|---|---|---|---|
| tt | 74.2 | 86.5 | 38.6 | 38.5 | 25.7 |
| ss_cold | 83.6 | 88.0 | 26.7 | 28.7 | 17.8 |
| ff_hot | 68.8 | 87.9 | 51.5 | 49.9 | 34.3 |

Each row is from `signoff sim signoff/tailorsigma.toml int1_stability --corner CORNER` on the schematic.

These runs stood in for int2's input plates with 1 ohm and 200 fF. The figures with int2's own network are in stability_benches_on_cells.md.
