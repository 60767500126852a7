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
       integrators carried a 3 pF noise load, and int_lp's was removed later
       for settling (R9).
     - noise_estimate at every corner and range, with tests on a netlist with
       Cd doubled and on a netlist that lacks a capacitor
   * - R3
     - At ss, 1.08 V, 70 C int_bp settled in 11.17 us (1 kHz) and 11.32 us
       (250 Hz) against 11 us.
     - high
     - int_bp has its own OTA at one and a half times the current
       (``ota_bp``), and int_lp, which had settling to spare, carries a noise
       load. Since R9, ota_bp runs at twice the current of ota and
       int_lp has no noise load.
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

Review of the finished specification
------------------------------------

The finished specification was reviewed by reading the netlists, benches,
measurements, model, logic, layout script and documents, rerunning CI on a
fresh clone, and simulating the transistor swing bench outside CI with a clock
that covers the whole run. The status column says what is true today.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 27 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R8
     - The 250 Hz swing run lasted 40 ms on a 30 ms clock, and both records
       still held the start-up of the pole pair (1.7% of the tone at 250 Hz),
       so the transistor THD of -60 and -73.5 dBc measured the bench.
     - high
     - The bench clock covers 50 ms. The swing measurement refuses a record
       that runs past the last clock edge or holds fewer than four periods,
       and fits the decaying pole pair together with the harmonics.
     - ``make swing`` (both ranges at tt and at ss, 1.08 V, 70 C, and 150 and
       600 mVpp at tt, 1 kHz) and the tests of ``tools/swing.py``, among them
       a -80 dBc harmonic under a 1.7% transient
     - Repaired in the bench and the measurement. The transistors read -86.4
       dBc (1 kHz) and -86.8 dBc (250 Hz) at tt, 300 mVpp, so the ranges
       agree. Runs with ideal switches traced most of the model's 22 to 25 dB
       gap to the channel charge of int_lp's summing-node reset switch. The
       model now carries that charge as a table from a block simulation
       (``make model_charge``, commit 2a73246) and reads -93.2 and -92.0 dBc
       at tt, 6.8 and 5.2 dB below the transistors, so the 6 dB aim is
       missed by 0.8 dB at 1 kHz. The block simulation costs about 100 CPU s a run and CI runs
       the model without it, so this part stays open.
   * - R9
     - The settling bench drove int_bp's Cc1 from a stiff 10 kohm source,
       while in the filter out_lp is held by int_lp through C4 and dips when
       Cc1 connects.
     - medium
     - Cc1 of int_bp is driven by an int_lp that holds 150 mV, with its C4,
       range bank and pin load. int_bp then settled in 12.3 us, so ota_bp now
       runs at twice the current of ota and int_lp has no noise load.
     - settling and int_bp_settling, which print the dip and recovery of
       the held out_lp (``held_dip_mv``, ``held_recovery_us``), and
       ``settling_slow_hot_us``
     - The bench is repaired and every settling row is met. The 9.9 us that
       a 10% margin would leave at ss, 1.08 V, 70 C is not met (see R18), and
       the three recorded attempts aimed at the 11 us of the row.
   * - R10
     - ota_dc measured ``ota`` only, and at ss, 1.08 V, 70 C the gain over the
       swing fell to 49.96 dB with the PMOS cascode 25 mV below vdsat at
       0.80 V.
     - medium
     - ota_dc measures ota and ota_bp and prints vds minus vdsat of the
       folding sources and PMOS cascodes at 0.80 V. The cascode bias is split
       so that neither device is more than about 13 mV short at the 1.08 V,
       70 C crossings. Their two vdsat add up to the headroom there, so no
       bias keeps both saturated.
     - ota_dc (``gain_db``, ``gain_swing_db``, ``headroom_mv``) and the row
       ``ota_gain_swing_slow_hot_db``
     - Both amplifiers are measured and the rows are met (53.6 dB worst over
       the swing at ss, 1.08 V, 70 C). The folding source or the cascode
       still sits up to 12.6 mV below vdsat at the 1.08 V, 70 C crossings,
       which a cascode bias that tracks the folding source would remove.
       Open.
   * - R11
     - No transistor run changed range_sel, and rieva_ctrl was simulated only
       around the model.
     - high
     - range_change runs the whole filter with rieva_ctrl in the loop, from a
       1 kHz tone through the request and clear to a 250 Hz impulse fit.
     - range_change (``range_change_f0_error_pct``, ``range_change_q_db``)
       at every corner
     - Met at every corner with rieva_ctrl from its RTL in Icarus through
       d_cosim, because the standard-cell netlist cost four to five times the
       run and stopped with 'timestep too small'. The gate-level deck is kept
       (``make range_change_gates``) and has not completed a run. ready is
       not reached in the run (it follows 1024 periods after clear at 250
       Hz) and is held by ctrl_bench.
   * - R12
     - A fresh-clone CI run took 2348 s, 149 CPU minutes of it in the 30
       offset samples.
     - medium
     - Each offset sample simulates 34 cycles after clear instead of 104,
       because the start of the record fits to the same offset within a
       microvolt. The two configurations run at once.
     - the CI wall time in the README, and the offset record-length
       comparison in ``doc/offset_length.md``
     - Taken over by R17.
   * - R13
     - The datasheet took min and max over the CI corners only, quoted the
       hold-phase error as its largest sample, and had no integration section
       or PSRR, start-up time or clock range. The review table called every
       finding repaired while the CI time was open.
     - medium
     - Min and max cover the corners and the crossings, each row says which,
       and the hold-phase error is given as mean plus 3 sigma. Each row of
       this table states what is true today.
     - the datasheet's figures against the runs that they name
     - The first part is done. The integration section, the pin levels and
       source impedances, PSRR, start-up time, the clock range and the
       anti-alias note are not written yet.
   * - L1
     - The drawn core is 192.7 x 172.0 um against the 160 um height of the
       budget, with no area row.
     - low
     - None yet.
     - the area figure of ``signoff/int_bp.toml``
     - Open. The redrawn core for the new ota_bp keeps 192.7 x 172.0 um.
   * - L2
     - The wiring on inm (42.4 fF) and sum (81.6 fF) is two to three times the
       schematic's estimate.
     - low
     - Every whole-filter bench simulates int_bp from its extracted layout,
       so the rows see the drawn wiring.
     - every whole-filter row, and int_bp_settling
     - Open for the next drawing. The redrawn core has the same wiring on inm
       and sum.
   * - L3
     - The ratio capacitors are not common-centroid (Cin and Cd are 105.6 um
       apart, and the centroid of Cc1 is 37 um from that of C2A).
     - low
     - None yet.
     - offset (30 mismatch samples, which draw the capacitors of the
       schematic, not of the layout)
     - Open. No bench models a gradient across the drawn core.
   * - L4
     - The mirror devices are single fingers 17.2 um apart without end
       dummies.
     - low
     - None yet.
     - offset (mismatch of the schematic devices)
     - Open. In the script as it stands, the two sinks are one finger each at a
       17.2 um pitch with one dummy at each end of their row, and no bench
       models a gradient between them.

Review of the records and the range change
------------------------------------------

The work on R8 to R13 was reviewed by reading the changed circuits, benches,
measurements and documents, by working the project's test generators through
its measurements, by rerunning CI on a fresh clone, and by running the impulse
bench under eight simulator settings. The status column says what is true
today.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 27 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R14
     - The range-change rows passed with a clear that empties nothing,
       because the pole fit after the change takes up the free response
       that clear leaves. out_lp was not recorded.
     - high
     - range_change_cosim records out_lp and prints the residual of out_bp
       and of out_lp from vcm at the end of the last p2 under clear, each
       held by a row (within 2 mV and 4 mV).
     - ``range_change_clear_bp_mv`` and ``range_change_clear_lp_mv`` at every
       corner, and the tests of ``tools/range_change.py``, in which a clear
       that empties nothing leaves 22 to 24 mV and fails both rows, and a
       clear that never falls fails the measurement
     - Repaired. Both rows are met at every corner in the fresh-clone CI
       run of commit 2a73246, with out_bp -0.164 to -0.202 mV and out_lp
       -0.395 to -1.095 mV from vcm.
   * - R15
     - The settling rows did not check their stimulus. A dead drive of Cc1
       gave a step of 4.75 mV instead of 28.5 mV, and the measurement printed
       3.47 us.
     - medium
     - The settling measurement refuses a record whose held int_lp is more
       than 5 mV from vcm -150 mV or vcm +150 mV before the stretched phase,
       or whose int_bp step is more than 10% from 150 mV times (Cin + Cc1)
       over C2A, the range bank where it is switched in, and Cd, all read
       from the netlist under test (27.6 mV at 1 kHz and 7.06 mV at 250 Hz
       for the drawn core at tt).
     - settling and int_bp_settling at every corner, and the tests of
       ``tools/settling_time.py`` with a dead, a half and a reversed drive,
       a step off by more than 10% in either copy, the other range's step
       and a changed Cc1
     - Repaired. Every settling and int_bp_settling record of the
       fresh-clone CI run of commit 2a73246 passed the check. The shorter
       settling record reads up to 0.19 us slower than the old one, for a
       reason not yet found (see the failure notes).
   * - R16
     - The documents quoted what no run made: the crossings record named a
       commit with uncommitted changes, the held dip and recovery named a
       record that holds neither, and the 9.9 us aim was called missed after
       three attempts that aimed at 11 us. The noise margin that R3 asked for
       had no open item.
     - medium
     - Every figure in the README and the datasheet names its run. The
       margins of R3 stand as open items below (R18).
     - the README, the datasheet and this table against the runs they name
     - Repaired for the figures quoted today. The README and the
       datasheet name the fresh-clone CI run of commit 2a73246 or the record
       that made each figure, and the crossings record is rerun (commit
       74e2eae, with the settling rows after a start-up stall mended).
   * - R17
     - CI took 4460 s on 8 cores, about 400 CPU minutes, for the single-ended
       filter alone, and a later machine may have two cores.
     - high
     - The 1 kHz whole-filter runs take 2 us steps with trtol 14 and marks
       through the start-up, and each record is as long as its rows need:
       the offset fit takes 16 cycles, the settling records 188.5 us with a
       preset drive, the range change 100 cycles after the change, and the
       model bench 40 cycles at 1 kHz. The longest benches start first, the
       range change is a deck, and the logic bench's passing runs moved from
       the unit tests into the ctrl_bench bench (the unit tests keep short
       Icarus runs of the model and of the bench's failure paths).
     - the wall time and CPU minutes of a fresh-clone ``.ci/run`` in the
       README, and the comparison runs in ``doc/simulator_settings.md`` and
       ``doc/offset_length.md``
     - Open. The fresh-clone run of commit 2a73246 took 2280 s
       and 264 CPU minutes on 8 cores, and that of commit c2b7bee, with the
       offset fitted to 16 cycles, 2015 s and 241 CPU minutes, against 30
       minutes and 160 CPU minutes. The six impulse runs alone took 95 CPU minutes, because the
       200-cycle fits need about 4 CPU s a clock cycle, and the 250 Hz runs
       of the impulse, range-change and model benches keep 0.1 us steps,
       because 2 us moved their figures by up to 0.17 dB. chgtol and reltol
       were tried as well and rejected. The fresh-clone run of commit
       2c70a8b, whose circuits and benches are those of c2b7bee, took 1163 s
       and 137 CPU minutes on a later session's machine, and that of
       d578572 1302 s and 154 CPU minutes on the same machine, within both
       aims but within 10% of the CPU aim. The cost moves with the machine
       and between runs, and the aim stays open until it holds with margin
       on the slower machine too.
   * - R18
     - No margin is left on noise, settling or supply. After the settling
       repair ota_bp draws 1.6 uA and ota 0.8 uA, and supply, noise and
       settling all sit within 10% of their limits.
     - medium
     - Restore the margins by design (each OTA at 0.85 uA or less, supply at
       most 2.2 uA at tt, noise at most 180 uVrms and settling at most 9.9 us
       at every corner and crossing).
     - supply, noise_estimate and settling at every corner, and ``make
       crossings``
     - Open. In the fresh-clone CI run of commit 2a73246 the supply
       current is 2.82 uA (tt), the noise estimate 190.2 uVrms (fast, 1 kHz)
       and the settling time 10.19 us (ss, 1.08 V, 70 C, on the shorter
       settling record). No design change has been tried for it yet. R3's
       three recorded attempts aimed at the 11 us of the row.
   * - R19
     - The pin table left out_lp's load and iref's accuracy open; a 1 pF
       pad or 90 nA fails settling at ss, 1.08 V, 70 C.
     - medium
     - The pin table states both.
     - the datasheet's pin table
     - Documented; margin under R18.
