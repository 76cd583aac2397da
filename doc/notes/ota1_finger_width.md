# Wide single-finger devices in OTA1

The first OTA1 operating point drew 33 uA from the supply instead of about 200 uA. The 48 um tail source carried 4.9 uA while its 4 um diode carried 5 uA, so the mirror ratio of 12 had collapsed to 1.

A single PMOS at fixed bias showed why (schematic, a one-device operating-point deck run with `signoff sim` at tt). With L = 1 um and one finger, the PSP threshold is 0.35 V at W = 1, 4 and 12 um but 0.53 V at W = 48 um. With the same 48 um split as ng = 8 it is 0.35 V again. A device drawn as one wide finger is therefore simulated far weaker than it is.

Every MOS in ota1.sp, dac.sp and int1.sp now has fingers of 5 um or less. The junction areas were
first given for one finger, which the kit's wrapper passes on unchanged, so a multi-finger device
carried about a fifth of its real junction area. They are now left out everywhere, and the wrapper
computes them from w and ng.
