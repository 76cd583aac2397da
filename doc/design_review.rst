Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and
the plan. Each case below was worked through with the plan's own numbers, and the plan was changed
where the case held. A second round read the plan and the specification again and added D1 to D4.
The review of the first landing added F1 to F9, and the review of the plan for corners, layout and
model added P1 to P5.
The last column says whether the covering bench or row runs in ``signoff run`` today. Open items
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 22 9

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered yet
   * - R1
     - 27 to 36 whole-modulator runs of about 15 CPU minutes each would take CI to 56 to 100 minutes
     - blocker
     - One command bench (``modulator_dc``) simulates each corner and input once and prints every
       figure that the rows at that point read. Faults aim at block benches.
     - CPU time of each ``modulator_dc`` run (``cpu_s``) and the CI wall time in the README
     - yes
   * - R2
     - Summing nodes reset to VCMQ with every plate leave the PMOS preamp at the comparator input
       without tail headroom at ss_cold, and the code sticks
     - blocker
     - Input plates reset to vcm, summing nodes to VCMQ, so the preamp sees VCMQ in both phases
     - ``quantizer`` bench (``preamp_cm_p1_mv``), ``modulator_dc`` at ss_cold
     - yes
   * - R3
     - DAC reference switches opening with the top-plate switch put their charge on Cf1, a DAC gain
       error near 1.7%
     - major
     - Virtual-ground and VCM switches on p1 and p2, signal-side switches on p1d and p2d
     - ``dac_gain`` bench (``dac_gain_error_pct``), ``dc_tracking`` at -0.5 and 0.5
     - yes
   * - R4
     - The DC points of the specification sit on quantizer levels, where a flash with dead
       integrators reads the right code
     - major
     - Both DC rows also hold 0.3 of full scale (mean code 5.2), and the bench prints x1 rms and
       code changes
     - ``dc_tracking_tt`` and ``dc_tracking`` at 0.3
     - yes
   * - R5
     - Stability judged in the phase-2 network alone misses phase 1, where beta is near 0.9 and the
       summer and int2 load the output
     - major
     - Phase margins are the worse of both phase networks with real loads
     - ``int1_stability`` and ``int2_stability``
     - yes
   * - R6
     - Settling budgeted at typical without slewing misses 0.1% at ss_cold with wcs capacitors
     - major
     - int1 sized at ss_cold with wcs capacitors for Gm and slew current
     - ``int1_settling`` at every corner (``slew_ns``, ``tau_ns``)
     - yes, schematic and extracted int1 (``signoff/int1.toml``)
   * - R7
     - The offset budget used the single-device figure for a pair and left out the NMOS mirrors
     - major
     - Per-device budget aimed at 1.25 mV with the mirror and load areas sized for it
     - ``ota1_offset``, 40 samples
     - yes
   * - R8
     - Comparator input capacitance lowers the summer gain g, and taps drawn for the nominal g sit
       too far out
     - major
     - Summer capacitors doubled, PMOS preamp inputs, taps set from the measured g
     - ``quantizer`` bench (``g``, ``trip1_mv`` to ``trip8_mv``)
     - yes; with 20 mismatch seeds the row misses (``quantizer_trips_mismatch``, listed)
   * - R9
     - A rectangular window leaks shaped noise into the band and caps an ideal modulator near 77 dB
     - major
     - Mean removed, Hann window, tone bins 64 to 66 excluded from noise
     - Tests of the SNDR function on the ideal 9-level loop and on synthetic tones
     - see ``doc/coefficients.md``
   * - R10
     - Noise budgeted with typical capacitance misses ff_hot, where the bcs capacitors are smallest
     - minor
     - Budget at ff_hot, flicker held to 3e-10 V², stretch rows stated out of reach
     - ``model`` bench at ff_hot with each noise term of the .noise estimate
     - no, the model is not built
   * - R11
     - On the level points the model reads the right code whatever its coefficients
     - major
     - ``model_agreement`` also holds 0.3, and the model prints its own x1 rms and code changes
     - ``model_agreement`` at 0.3, a test with the model's b1 forced to 0
     - no, the model is not built
   * - R12
     - Half the DAC's full-scale step was used for settling, and the real step kicks the virtual
       ground to about -0.23 V
     - major
     - The settling step is the full vrefn-to-vrefp swing in both directions, and the lowest
       virtual-ground voltage is printed
     - ``int1_settling`` (``vg_min_mv``)
     - yes, schematic and extracted int1 (``signoff/int1.toml``)
   * - R13
     - No runs at the crossings of the ranges, where the constant-gm current and the PMOS headroom
       are at their extremes
     - major
     - Each block's shortest bench runs at the crossings, outside CI, with results recorded
     - the crossing runs
     - run (``doc/crossings.md``)
   * - D1
     - With the summer's x2 plates held at vcm the loop is first order, yet the DC rows, x1 rms
       and code changes all look healthy
     - major
     - ``modulator_dc`` samples x1, x2, the summing node and the code every cycle and fits the
       loop equations: ``b1_error_pct``, ``c_error_pct``, ``a2_ratio_error_pct`` (summer weights)
       and ``decision_errors``
     - Rows ``loop_b1``, ``loop_c``, ``loop_feedforward`` and ``loop_decisions`` at 0.3 of full
       scale; unit tests of the fit with the x2 path removed
     - yes
   * - D2
     - With the DWA pointer stuck at 0 in the assembled circuit every DC row still passes
     - major
     - ``modulator_dc`` counts how often each DAC unit is selected over the 256 cycles
     - Row ``dwa_rotation`` (``unit_spread`` at most 1)
     - yes
   * - D3
     - The SNDR row never uses parameters from the extracted first integrator, so a drawn unit
       error is not seen
     - major
     - Once int1 is drawn, its unit weights, gain polynomial, settling and noise are measured on
       the extracted netlist at each corner and fed to the model
     - ``model`` bench with extracted parameters
     - in part: ``dac_weights`` prints the eight unit weights a side on the extracted int1 at each
       corner and over 20 seeds (rows ``dac_unit_layout``, ``dac_unit_spread``,
       ``dac_unit_differential``); the model that takes them is listed in ``signoff/pending``
   * - D4
     - No block supplied VCMI, so benches would drive it from an ideal source
     - major
     - The bias cell holds a decoupled rppd divider from vcm that gives VCMI (5 uA from the vcm
       reference), used in every bench
     - ``startup``, ``power`` and ``modulator_dc``
     - yes; its recovery from the top-plate charge is still too slow, see
       ``doc/notes/int1_code_dependent_error.md``
   * - F1
     - Every whole-modulator run and the start-up run at ff_hot stopped on 'timestep too small' at a pl edge
     - blocker
     - Newton overshoot in the comparators' SR hold turns PSP's output into NaN. The whole-modulator decks force time points 0.2 to 1 ns after each pl edge from the bench's own pl timing, and use KLU and a 20 ns largest step at reltol=1e-3, stated in the deck and the configuration (``doc/notes/modulator_timestep_too_small.md``)
     - ``modulator_dc`` and ``startup`` at ff_hot
     - yes
   * - F2
     - The stability benches re-netlisted the integrators, with stale switch sizes
     - major
     - Each integrator is a network cell (``int1_network``, ``int2_network``) and its OTA; the benches instantiate both with the probes between them and define no circuit device
     - ``int1_stability`` and ``int2_stability`` at every corner
     - yes
   * - F3
     - ``dac_gain`` read x1 before p2 fell after a 2 us p2, blind to turn-off charge
     - major
     - One normal cycle after a warm-up cycle, x1 read in the next p1, and the in-p2 error and the turn-off share printed beside it. The reference switches' NAND drivers still open them about 0.12 ns after the top-plate switches when they are fed p2, so ``dac_reference_on_p2`` moves the row only a little and fails it at ff_hot alone; the reversed order, ``dac_p2_phases_swapped``, reads about 1% (``doc/notes/dac_reference_phase_fault.md``). The ff_hot miss was OTA1's PMOS cascodes leaving saturation over the x1 swing; wider cascodes with a lower bias hold them there (``doc/notes/dac_gain_ff_hot.md``)
     - ``dac_gain`` at every corner; faults ``dac_reference_on_p2`` and ``dac_p2_phases_swapped``
     - yes
   * - F4
     - Multi-finger devices carried one finger's junction areas
     - major
     - as, ad, ps and pd left out of every schematic MOS, so the kit's wrapper computes them
     - every row, rerun
     - yes
   * - F5
     - Comparator mismatch was not simulated
     - major
     - Trip points searched on the quantizer's circuit, 20 fixed seeds at tt and no mismatch at every corner
     - ``quantizer_trips`` and ``quantizer_trips_mismatch``; the comparator's third sizing, with
       rppd preamp loads and four-fold reference devices, meets the mismatch row
       (``doc/notes/comparator_mismatch.md``)
     - yes
   * - F6
     - A 256-cycle mean resolves only 0.195% of full scale, and the tt runs showed an input-referred gain error
     - major
     - ``modulator_dc`` prints ``end_corrected_pct``; ``dac_gain`` separates the DAC and input gains (``doc/notes/int1_input_referred_error.md``)
     - ``end_corrected_pct`` at every point; tests in ``tests/test_cycles.py``
     - figure yes; most of the tt error was OTA1's cascodes leaving saturation, the rest is not
       isolated
   * - F7
     - A whole-modulator run cost 1640 to 1930 CPU s
     - blocker
     - KLU and a 20 ns largest step; the figures at reltol=1e-4 agree within one count of 256 (README). The extracted int1 enters with its fingers merged, at the schematic's device count (``doc/notes/int1_extracted_fingers.md``). CI's time: the quantizer and DAC rows read the model bench's runs, and the unit weights come from its integrator run (``doc/notes/ci_run_time.md``)
     - ``cpu_s`` of every ``modulator_dc`` run and the CI wall time in the README
     - yes, above the 1200 s aim
   * - F8
     - Most devices had no reason for their size
     - minor
     - A short reason beside each sized device
     - reading the circuits
     - yes
   * - F9
     - The README's main command ends with make's error
     - minor
     - The README says why, until the model prints ``agreement_pct``
     - the README's main command
     - yes
   * - P1
     - Twelve runs at reltol=1e-4 would take about 97 minutes of CI
     - blocker
     - reltol=1e-3 in the whole-modulator decks, with the breakpoints of F1, KLU and a 20 ns largest step
     - CPU table in the README
     - yes
   * - P2
     - The quantizer bench and the model's block runs would add 50 to 76 minutes
     - major
     - Trip points searched in a few short passes; one model bench per corner and seed, whose quantizer and unit-weight runs also give the quantizer and DAC rows their figures
     - ``cpu_s`` of the model bench in the README
     - yes
   * - P3
     - Faults patched into circuits of a drawn block no longer reach the decks
     - major
     - The layout script reads its sizes and nets from circuits/, so a patched circuit file gives a patched layout once ``make layout`` runs, as the layout fault does (``build = "make layout"``). The models configuration simulates the extracted int1, and each int1 circuit fault there rebuilds the layout and its extraction (``build = "make extracted"``)
     - the faults check of both configurations
     - yes
   * - P4
     - A row with samples and no corners runs at tt only
     - major
     - ``harmonic_dwa`` names tt, ss_cold and ff_hot, 20 draws at each; ``sndr`` and ``dynamic_range`` at every corner
     - the model rows
     - no, the model is not built
   * - P5
     - Agreement alone passes a model with b1 halved
     - major
     - A row on the model's x1 rms and code changes against the transistors' at 0.3
     - that row and its tests
     - no, the model is not built
   * - L1
     - At ff_hot int1's sampled charge bends with the input level through the 500 ohm source
     - major
     - 3 pF from each input pin to vss in int1
     - ``model`` held input levels, ``sndr``, ``harmonic_dwa``
     - yes
