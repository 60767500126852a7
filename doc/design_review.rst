Design review
=============

The plan was reviewed before any circuit was drawn by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with a
charge-conservation model of both integrators with ideal switches. A second
review of the plan and the specification followed, again without simulation.
Every finding that held changed the plan or the circuit, and none eased a limit
of the specification. Each has a bench or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - int_lp at the end of p2: the sum switch opens on p2 while the C4 switch
       to inm stays closed until p2d, so the channel charge of the Cc2 switch
       lands on sum and C4 recharges C3 with it. Q fell to 4.79 and the centre
       gain to -0.39 dB at 1 kHz.
     - high
     - The C4 switch to inm opens on the early phase together with the sum
       switch (``xc4_hold`` in the integrator runs on the hold phase, not its
       delayed copy).
     - impulse (``q_db``, ``gain_db``, ``gain_tt_db``) and offset, at every corner
   * - 2
     - out_bp carries the int_bp OTA offset during the hold phase, about 10 mV
       mean plus 3 sigma.
     - medium
     - out_bp is defined at the end of p2. The clock generator brings p2 out as
       the pin ``p2_out``, and every bench samples out_bp 50 ns before its
       falling edge.
     - offset (30 samples at tt, sampled on ``p2_out``), which also prints the
       hold-phase error (``hold_error_mv``) that the datasheet states
   * - 3
     - Settling missed 11 us at range_sel 1 with a fixed 50 mV output step.
     - high
     - The step is the largest real charge of one phase (every input branch
       stepped by 150 mV), the same in both ranges. Budget 7.7 us at 70 C.
     - settling, both ranges, every corner
   * - 4
     - The planned settling step could not be made through vin or the loop
       branches without leaving the output swing.
     - high
     - Each integrator is simulated with its own clock generator, bias and real
       loads, and its input branches are driven by 150 mV steps from 10 kohm
       bench sources, with the integration phase stretched to 62.5 us for the
       final value.
     - settling (``time_us`` at every corner and range)
   * - 5
     - Folding sources at tail/2 plus branch current leave a cascode with no
       current on a full input step.
     - medium
     - Branches carry a third of the tail, so a cascode starves only when the
       pair is steered by more than two thirds.
     - settling, which prints the least drain current of each cascode during
       the steps (``cascode_min_na``). The steps do starve the PMOS cascodes
       (see the failure notes), and settling is met regardless.
   * - 6
     - Noise at 1 kHz was 230 uVrms at 27 C with Cu of 250 fF.
     - high
     - Cu is 350 fF, C3 = C4 = 2 Cu, the input pair is small and the folding
       sources and mirror run at low gm/Id. The first estimate on transistors
       still gave 228 uVrms at fast, so a 2 pF load on out_bp inside int_bp now
       narrows the hold-phase noise bandwidth of its OTA.
     - noise_estimate, both ranges, every corner, with every path of the finding
   * - 7
     - The CI time did not close with mismatch samples at every corner.
     - high
     - Mismatch runs at tt only, each sample a 100-cycle run with its own fit.
       The model bench keeps its own transistor run on a shorter record.
     - CI wall time in the README
   * - 8
     - The drawn core did not fit 100 x 90 um.
     - medium
     - The core budget is 200 x 160 um at Cu of 350 fF.
     - the analog configuration of the drawn core (``signoff/int_bp.toml``),
       whose area figure is 192.7 x 172.0 um, 12 um taller than the budget,
       because the unit array is 11 x 7 cells at a 17.6 um pitch

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Clipping passed every row. At 1.08 V, 70 C and out at 0.80 V the folding
       source and the PMOS cascode share 0.28 V, and no bench looked at the gain
       away from vcm. The model took one OTA gain, so its THD could not see it.
     - high
     - ota_dc measures the gain against the output level from 0.50 to 0.80 V
       and prints the worst as ``gain_swing_db``, held to 40 dB at every corner
       by a row of the project's own. The model takes each OTA's gain as a
       table of 17 levels from 0.45 to 0.85 V, simulated in the same servo
       circuit at the corner of the run.
     - ota_dc (``gain_swing_db``), model_thd (``thd_dbc``), and the planted
       fault ``bias_cascode_sink_short``, which collapses the gain over the
       upper half of the swing, fails ``ota_gain_swing_db`` and moves the
       model's gain and THD
   * - S2
     - The user had to sample out_bp at the end of p2, but had neither a p2 pin
       nor a stated clk edge, so a next stage could read the hold value.
     - medium
     - p2 is the low phase of clk. The clock generator drives a buffered copy,
       ``p2_out``, and out_bp is valid at its falling edge, which follows the
       rising edge of clk. The benches sample out_bp on this pin.
     - impulse and offset, which sample on ``p2_out``

Review of the first cut
-----------------------

The first cut on transistors was reviewed by reading its netlists, benches and
measurements, rerunning CI on a fresh clone and simulating outside CI. Each
finding below was repaired, and each names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Offset samples 5, 11 and 23 and a 1 kHz sine run at tt stopped with
       "timestep too small" at exact multiples of 25 us. The PULSE clock lost
       the breakpoint at the end of some rising edges, and ngspice took the
       10 ns edge in one step.
     - high
     - Every bench clock is a PWL source that lists both ends of every edge
       in absolute time, typed out by ``benches/clocks.py``. A step cap of
       1 us was tried and stalled one offset sample, so the cap stays at
       0.1 us (see the failure notes).
     - offset (all 30 samples), impulse, supply, swing
   * - R2
     - The noise estimate left out the kT/C of the C4-to-inm and C2-to-sum
       switches and treated out_lp as stiff when int_lp's C4 is sampled. Its
       capacitances were constants of the script.
     - high
     - Every switch that opens is counted, and the capacitances are read from
       the netlist that the bench is given, schematic or extracted. Both
       integrators carry a 3 pF noise load.
     - noise_estimate at every corner and range, with tests on a netlist with
       Cd doubled and on a netlist that lacks a capacitor
   * - R3
     - At ss, 1.08 V, 70 C int_bp settled in 11.17 us (1 kHz) and 11.32 us
       (250 Hz) against 11 us.
     - high
     - int_bp has its own OTA at one and a half times the current
       (``ota_bp``), and int_lp, which had settling to spare, carries a noise
       load.
     - settling_slow_hot_us (slow corner at 70 C, both ranges) and the
       crossings record
   * - R4
     - The stability deck copied the capacitor network by hand.
     - medium
     - The deck is built from the integrator, branch, noise-load and
       range-bank cells with their switches held in each phase.
     - stability
   * - R5
     - CI time had little room for the extracted core, its configuration and
       the faults.
     - medium
     - Faults aim at short benches (the switch bench, the kit-rule script,
       ota_dc and the logic bench). A larger step cap saved 20% on an impulse
       run but stalled an offset sample, so it was not kept. The model bench's
       own transistor run fits 120 cycles of a 3.4 ms record, where the impulse
       bench fits 200 cycles of 5.28 ms.
     - CI wall time in the README
   * - R6
     - out_bp rings by 0.8 to 1.4 mV after clear falls, more than the whole
       250 Hz impulse response.
     - low
     - The pole fit separates the ringing from the impulse response, and the
       datasheet states it. rieva_ctrl raises ready 256 or 1024 clock periods
       after clear falls, when the ringing has fallen by e^-4.
     - impulse (``free_mv``), and ctrl_bench, which checks the ready count in
       both ranges
   * - R7
     - ``make filter`` exited 2 on a fresh clone because the Makefile expanded
       its wildcard for the run folders before the runs existed.
     - medium
     - The recipe finds the run folders when it runs.
     - ``make filter`` on a fresh clone
