# Design failures

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that showed them.

## Switch on-resistance at the slow corner
The first switch cell used a 0.13 um NMOS. At ss, 1.08 V, 0 C it reached 131 kohm near a 0.6 V signal (tgate bench), against 50 kohm allowed. The minimum-length lv NMOS has a higher threshold. The NMOS is now 0.5/0.3 um and the worst case is 35.7 kohm.

## Clock generator leakage at the fast corner
Long NMOS devices in the first delay chains leaked through their gate oxide (about 4.4 nA/um2 at ff, 70 C against 0.4 nA/um2 for PMOS), and the clock generator drew 117 nA (clockgen bench, fast). The delays now come from narrow long PMOS pull-ups into 30 fF of MIM, and only the turn-on or turn-off edge that needs it is slowed. The clock generator draws 83 nA at fast, 26 nA of which is the 0.5 pF load on p2_out.

## Clock generator operating point
At the slow corner the operating point failed in the latch loop, and ngspice fell back to a transient start. The latch nodes now carry a .nodeset inside the cell.

## OTA and bias current
The first OTA drew 0.93 uA and the bias 0.26 uA of its own, because drain-induced barrier lowering in weak-inversion mirrors of L = 4 um raised their current by up to 27% at high drain voltage (ota_dc, all corners). The reference and tail now run in moderate inversion at L = 8 um, and the source-line sink is cascoded. The OTA draws 0.81 to 0.82 uA and the bias 0.19 uA.

## OTA gain at the fast corner
The OTA gain was 56 dB at ff, 70 C because the bottom mirror was in triode: the vbnc diode's gate voltage fell faster with temperature than the mirror's saturation voltage rose. The lower vbnc diode now has the mirror's current density (0.5/16 um), and the gain at fast is 68 dB.

## Stability bench operating point
With 1 Tohm DC paths on the floating capacitor nodes, the operating point of the stability bench failed and ngspice fell back to a transient one. Paths of 1 Gohm converge and move the phase margins by less than 0.01 degree.

## Transient runs stall at clock edges
Whole-filter runs stopped with "timestep too small" at a rising clk edge, at times from 0.18 to 4.9 ms, and 3 of 30 offset samples gave no figure (fresh-clone CI run of commit 1fbd6ef). The failing time did not move with the integration method, gmin or chgtol. The cause was the bench clock. ngspice reads the 25 us period of a PULSE source as 2.4999999999999998e-05, so at some edges the accepted time lands one ULP below a multiple of the period, the source files its next breakpoint 4e-20 s ahead, and ngspice drops it as closer than its least breakpoint spacing. The first step after the edge is then 10 ns, the whole rise in one step, and Newton fails. A tmax of 0.0997 us only moved the lost breakpoints to other edges. Every bench clock is now a PWL source that lists both ends of every edge in absolute time, typed out by `benches/clocks.py`.

The PWL clock does not move the result. The impulse run of the old circuit (tt, 1 kHz, step cap 0.1 us) was made with both clocks, and its 211 samples of out_bp at the end of p2 differ by at most 0.80 uV (0.29 uV rms) against a 5.2 mV response. The fit read Q of 14.0568 dB, f0 of 1000.37 Hz and a centre gain of 0.0363 dB with the PWL clock, against 14.058 dB, 1000.39 Hz and 0.0367 dB with the PULSE clock (runs outside CI on the circuit of commit 26b073a). The same impulse run with a step cap of 1 us in place of 0.1 us read 14.0514 dB, 1000.37 Hz and 0.0311 dB, within 0.006 dB of the 0.1 us run, and took 337 s of CPU against 422 s (runs outside CI on the circuit of commit 26b073a). The cap was raised to 1 us for the whole-filter benches, but then offset sample 11 stopped at 8.8 us with 'timestep too small' at the clock generator's p2d node (30 mismatch samples at tt, commit aff6cb8 circuit, 29 completed). The same sample completed with caps of 0.1 and 0.5 us, whose offsets agree within 0.1 uV and whose run times were within 15%. The benches keep the 0.1 us cap, with which every run so far has completed.

## Centre gain of the 250 Hz range read 5.5 dB high
The first pole fit took the samples after the pulse as one mode plus DC. After clear the loop still rings with a few tenths of a millivolt, and in the 250 Hz range, where 200 cycles are only 1.25 periods of f0, that ringing carried 0.3 mV against a 1.2 mV response and the fit read a centre gain of +5.5 dB (impulse, tt and fast). The fit now takes five cycles before the pulse and solves for the free response and the impulse response with one common pole pair. The same runs then read -0.01 and +0.03 dB.

## Settling seemed never to reach 0.1%
In a stretched integration phase the integrator output drifted by about 6 uV/us in both ranges (settling, tt), more than 0.1% of the 28 mV step over 50 us, so the first measurement found the output outside its band almost to the end of the phase. The drift is leakage into the OTA input node, which moves the virtual ground and is refreshed every p1. The final value is now the straight line fitted to the last 25 us of the phase, and the drift is printed beside the settling time.

## Noise above 200 uVrms in the 1 kHz range
The first noise estimate was 201.8 uVrms at tt and 228.2 uVrms at fast in the 1 kHz range (noise_estimate). The largest term was the int_bp OTA noise that C3 samples at the end of p1: in the hold phase the OTA sees only C4 feedback and the 0.5 pF pin load, so its noise bandwidth is wide, and the sample enters the integrated charge about seven times larger than an input sample. A 2 pF MIM load on out_bp inside int_bp narrows that bandwidth. The estimate fell to 186.5 uVrms at fast, while the worst settling time rose to 9.10 us (slow) and the worst phase margin is 82.8 degrees (fresh-clone CI run of commit 1fbd6ef, every corner and range).

## Settling at the slow corner and 70 C
At ss, 1.08 V, 70 C, which the operating range allows, int_bp settled in 11.17 us (1 kHz) and 11.32 us (250 Hz) against 11 us, while int_lp needed 4.3 to 4.6 us (first-cut review). Weak-inversion gm falls with temperature at a fixed reference current, and int_bp carried the 2 pF noise load. The fix had to keep 10% margin on both settling and noise, which pull against each other.

| attempt | change | settling at ss, 1.08 V, 70 C | noise estimate, worst | supply, tt |
|---|---|---|---|---|
| first cut | one OTA for both, 2 pF noise load on int_bp | 11.32 us | 186.5 uVrms (old estimate, fast) | 1.98 uA |
| 1 | int_bp's OTA at one and a half times the current (`ota_bp`, every device but the input pair half as wide again), a 3 pF noise load on both integrators | 9.01 us (int_lp, 250 Hz), int_bp 8.35 us | see the noise estimate entry | 2.39 uA |
| 2 | a third unit on C3 and on C4 of int_lp, int_bp extracted | 9.40 us (int_lp, 250 Hz), int_bp 8.39 us | 174.2 uVrms (fast, 1 kHz), 175.4 uVrms (ff, 1.08 V, 70 C) | 2.39 uA |

The settling figures of attempt 1 are from `signoff sim signoff/rieva.toml settling --corner slow --at temp=70` on commit e253d92, and those of attempt 2 from `signoff run signoff/rieva.toml` on commit d42e438 and the crossings record of commit 3729ae3. The input pair was kept at its size, so the gate capacitance on inm and the noise gain stay as they were.

## Cascodes starve during the settling step
The settling bench now prints the least drain current of each cascode while the integrators settle (commit e4e8098, tt). The PMOS cascodes of int_lp fall to 0.6 nA from 156 nA, and those of int_bp to 24 nA from 244 nA, in the first microseconds of the phase, when the input branches kick the summing node and steer the pair by more than two thirds. The claim of the plan that a cascode never starves was already withdrawn in the design review, and the bench shows that it does starve for a short time. The OTA recovers within the phase, and the settling rows are met with that recovery included, so no change was made.

## Main job failed on a fresh clone
`make filter` ran both impulse simulations and then exited 2, because the Makefile expanded its wildcard for the run folders when make read the file, before the runs existed. The recipe now lists the folders when it runs.

## Noise estimate left out switches
The first estimate counted neither the kT/C of the switch from C4 to inm nor that of the switch from C2 to sum, in both integrators, and took out_lp as stiff when int_lp's C4 was sampled. Its capacitances were constants of the script. The estimate now counts every switch that opens and reads the capacitances from the netlist that the bench is given. On the circuit of attempt 1 above it gave 182.1 uVrms at the fast corner and 183.2 uVrms at ff, 1.08 V, 70 C in the 1 kHz range, which meets the 200 uVrms row but leaves less than 10% margin. The C4-to-inm switches were the largest terms (82.6 uVrms for int_lp, 64.3 uVrms for int_bp, fast). A model of capacitor changes on copies of the netlist gave 171.6 uVrms with C3 = C4 = 3 units in int_lp alone, 176.8 with the same in int_bp alone and 174.8 with 4.5 pF noise loads. int_lp got the third unit (attempt 2), because it has settling time to spare and is not drawn.

## Swing record read over an unsettled envelope
The first swing measurement took the last 320 samples of out_bp, which at 1 kHz begin 4 ms into a 12 ms run. The envelope of the pole pair was still growing there, its leakage into the harmonic bins read as -58 dBc THD, and a comparison record read 4.4% more amplitude (tt, 1 kHz, `make swing`). The record is now the last 160 samples, where the envelope moves by 0.2%, and the same run reads -73.8 dBc. One run of the same record also stopped the reader, because ngspice printed one time point twice at its ten-digit precision. The reader now keeps the later of two equal time points and still refuses time that falls.

## Input step coupled into the drawn core
In the first layout of int_bp the settling bench read 37.7 us in the 250 Hz range (int_bp_settling). The bench steps the input inside the stretched phase, and about 0.03 fF from the in track to inm moved the output by 6 uV, against a band of 7.2 uV (0.1% of a 7.2 mV step). The input switch now sits in the gap between the NMOS and PMOS groups with its in contact further from the in_plate contact, and the in track runs at the bottom beside a vss line. int_bp settles alone in 6.38 to 7.22 us.

## Model gain curve did not follow a collapsing amplifier
The first real-number model took each OTA's gain as a quartic in dB of the output level, fitted to the ota_dc servo circuit from 0.45 to 0.85 V. On the nominal circuit the fit stayed within 0.34 dB. Under the planted cascode-bias fault the gain falls from 71 dB at 0.50 V to 37 dB at 0.80 V (tt) and to 29 dB at the slow corner, and no quartic followed it within 1 dB, so the model would have hidden the very distortion that the fault causes. The model now takes a table of the 17 simulated levels as a parameter and interpolates it, and holds the end values beyond it.

## Model records lost their clock edges after 10 ms
The model testbench writes a row 1 ns before and 1 ns after every clock edge, so that the samples read exactly as an ngspice waveform. It printed time with seven significant digits, which cannot tell the two rows apart after about 10 ms. The reader kept the later row of each pair, every edge moved by half a phase, and out_bp was read in the middle of a phase. The long sine runs of model_thd read -106.0 dBc where the correct record gives -109.3 dBc (tt, 1 kHz). The impulse runs of 136 to 211 cycles were not affected. Time is now printed with thirteen digits, and model_thd refuses a record whose rows share a time stamp.

## Density of the routed range-control logic
The first run of the stock flow on rieva_ctrl left 15 markers in the flow's own DRC deck, every one a density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). The flow's script first left the density rules out of its count, which hid them. Every marker now counts, and the block is filled before its DRC.

| attempt | change | markers left |
|---|---|---|
| 1 | the flow's own metal fill (USE_FILL) | 13: Activ, GatPoly, Metal1 to Metal5 |
| 2 | the kit's filler scripts, as installed | 15, because they fill only inside a seal ring, which a block has not |
| 3 | the kit's filler scripts copied beside the design and set to fill inside the block boundary, then a closer metal fill spacing (1.0 and then 0.8 um) | 2 (Activ, Metal1), then 1 (Activ at 31.6% against 35%) |
| 4 | core margins of 25 to 35 um | Activ passed but TopMetal2 fell to 21.6 to 24.1% against 25% |
| 5 | the original floorplan, decap cells restored among the filler cells, metal fill at 0.8 um | 0 |

Activ fill cannot fit between the rows' well edges, so only the decap cells' own active area lifts the core above the 35% minimum (37.4% in the last run). The decap cells were left out at first because, placed after routing, they can break M1.b. The DRC now counts every marker, and none has appeared.

## CI time above its aim
With the model bench's own transistor runs and the model_thd runs added, `.ci/run` on a fresh clone of commit cd20ac2 took 2348 s (286 CPU minutes on 8 cores), against an aim of 30 minutes. Summed over their runs, the 30 offset samples took about 8900 s, the six impulse runs 3300 s, the model bench 2350 s, the settling runs 1200 s and model_thd 610 s. The benches now start longest first, so the short ones fill the cores at the end, and the model bench fits 120 cycles of a 3.4 ms record instead of the impulse bench's 200 cycles of 5.28 ms. The run still ends well within the 120-minute limit. The offset samples are the largest share, and a shorter offset record is the next step to try.

## Folding source and PMOS cascode at the top of the swing
ota_dc now reads vds minus vdsat of the output branch at 0.80 V. With the PMOS cascode diode at L = 21 um, the cascode of both amplifiers sat 25 mV below vdsat at ss, 1.08 V, 70 C and the gain there fell to 49.96 dB (ota_dc at the crossing slow_hot). The folding source and its cascode share the 0.28 V left above a 0.80 V output at 1.08 V, and at 70 C their two vdsat (0.155 and 0.122 V at ss) add up to about that, so no split keeps both saturated. The split also moves by about 25 mV between ss and ff. A diode of 15.5 um gave both devices a margin of 1 mV at ss and 70 C but left the folding source 20 to 23 mV short at ff, 1.08 V, 70 C and 4 mV short at tt. The diode is now 17.5 um, which leaves each device short by at most 9.5 to 12.6 mV at the 1.08 V, 70 C crossings and gives at least 53.6 dB over the swing there (ota_dc at every crossing, commit 31fa10a circuit). Twice the folding-source width gained about 8 mV for each device at the cost of more source noise and was not kept. The lasting fix is a cascode bias that tracks the folding source's vdsat, and that item stays open in the design review. The upper NMOS cascode diode was widened to 2/1 um, so the cascode on the mirror's diode side, which sat 9 mV below vdsat at ss and 70 C, now has 12 mV.

## Settling with int_lp holding Cc1
With Cc1 of int_bp driven by an int_lp in its hold phase instead of a 10 kohm source, int_bp settled in 12.3 us at tt, 1 kHz (int_bp_settling, drawn core of the earlier amplifier), against 11 us. out_lp dipped by 29 mV when Cc1 connected, and int_lp, which carried the 3 pF noise load, recovered with a time constant of about 1.9 us. The attempts, each at ss, 1.08 V, 70 C:

| attempt | change | settling |
|---|---|---|
| 1 | int_lp on ota_bp (one and a half times the current), noise load kept | 12.1 us (int_bp_settling, range_sel 0) |
| 2 | int_lp on ota_bp, noise load removed | 10.5 us (int_bp_settling, range_sel 0) |
| 3 | int_lp on ota without a noise load, ota_bp at twice the current of ota | 9.56 us (settling, schematic, range_sel 1) |

After attempt 2 the output of int_bp itself decayed with a time constant of 1.3 us, so int_bp needed more gm as well. Attempt 3 is kept. It raises the supply current to 2.82 uA and the worst noise estimate to 188.1 uVrms (fast, 1 kHz), both on the schematic, because int_lp's amplifier now samples its noise without the load.

## Held int_lp in the settling bench
The first held int_lp started with its C2 and range bank charged by initial conditions and never cleared. Its output ran to the supply during start-up, before the bias was up, and stayed there. The driving int_lp now leaves clear at 25 us and integrates a constant input for a set number of samples. The first count missed the two samples that the stretched p1 removes, and the held level was 130 mV instead of 150 mV. The count was then 12, until the preset below replaced the integration.

## Range change with rieva_ctrl in standard cells
The first range_change bench ran rieva_ctrl as its Yosys netlist in the kit's standard cells (76 cells, 980 MOS against the filter's 171) beside the whole filter. At ngspice's default charge tolerance the flip-flop latches flipped with their clock steady, and clear fell at 87.5 us instead of 175 us. With chgtol=1e-15 the logic followed the RTL, but three tt runs stopped with 'timestep too small' 3 ns into a clk edge (at 362.5 and 550.0 us on the clock generator's clkn, and at 737.5 us on clear). A 1 ms piece of the run took 441 s of CPU with the cells against 95.5 s with sources (default options), and about 1400 s against 158 s with chgtol=1e-15, so a whole 5.86 ms run would take about 2.3 CPU hours. The partial records show the logic acting as its RTL does (clear for 4.000 periods, range_sel 3.300 periods after the request, out_bp -0.187 mV from vcm at the end of clear). The sign-off therefore runs rieva_ctrl from its RTL in Icarus Verilog through d_cosim (range_change_cosim), which costs about 6% of the run and gives the same clear and range_sel edges within 0.5 ns and out_bp at the end of each p2 within 7 uV of the partial gate-level record at tt. The gate-level deck is kept as `make range_change_gates`, with rshunt=1e12 added, and no run of it has reached the impulse yet. Because the cells cost more than a fifth of the run, the other whole-filter benches keep their sources for range_sel and clear.

## Swing record ran past its clock
The bench clock covered 30 ms while the 250 Hz swing run lasted 40 ms, and a plain DFT of the last 160 samples read the unsettled start-up of the pole pair (0.9 to 1.7% of the tone) as distortion, so the record gave -60 dBc at 250 Hz and -73.5 dBc at 1 kHz. The clock now covers 50 ms, and the swing measurement refuses a run past the last p2_out edge, needs four periods and fits the decaying pole pair together with the harmonics. The same bench then reads -86.8 and -86.4 dBc at tt (commit 31fa10a circuit, int_bp from its schematic).

## Junction areas of zero in a distortion experiment
To take the switch junctions out of a copy of the swing deck, their areas were set to zero, and the result did not move. The kit's sg13_lv wrapper computes the areas from the width when as and ad are at most 1e-50, so the junctions were still there. The experiment was rerun with 1e-40 (-86.19 against -86.43 dBc), which showed that the junctions are not the cause.

## Model and transistors disagree on distortion
The model's THD at 300 mVpp is 22 dB below the transistors' (-108.5 against -86.4 dBc, tt, 1 kHz). Ideal-switch experiments traced the difference to the channel charge of int_lp's summing-node reset switch, which divides through Cc2 and the signal-dependent on-resistance of the switch that samples out_bp. A first model term took the charge that int_lp's switches leave on its summing node per cycle, from a block simulation of the filter with int_lp's input held at nine DC levels from 0.45 to 0.85 V, as a table against out_bp. It moved the model's THD at tt, 300 mVpp, from -108.5 to -95.1 dBc (1 kHz) and from -111.1 to -94.1 dBc (250 Hz), still 8 dB below the transistors, with model_q_diff_db at +0.018 and +0.016 dB (model_thd and model at tt on a copy of the project). The block simulation held out_bp at a stiff source, where in the filter it is int_bp's output, which moves during p2, and that is the likely rest. It doubled the time of both model benches and was run at tt only, so it was not put in the sign-off.

The term is now in the model as a table of charge against out_bp level (LP_CHARGE_TABLE), from a block simulation in which int_bp drives int_lp's sampling switch through its own output while out_bp is stepped through seven levels from -150 to +150 mV about vcm. At tt, 300 mVpp, the model then reads -93.2 dBc (1 kHz) and -92.0 dBc (250 Hz), 6.8 and 5.2 dB below the transistor records (`make model_charge` on commit 2a73246), so the 6 dB aim is met at 250 Hz and missed by 0.8 dB at 1 kHz. The term moves the model's Q by less than 0.001 dB. Its block simulation takes about 100 CPU s a run, so it is run by `make model_charge` and CI runs the model without it. In the block simulation int_bp's Cc1 plate is driven from a source, where in the filter it meets out_lp in p2, which is the likely rest of the difference.

## Start-up stalls with 2 us steps
With the step limit of the whole-filter runs raised from 0.1 to 2 us and trtol 14, three of six offset mismatch samples stopped at 2.3 us with 'timestep too small' on the clock generator's clkn, while the bias and the clock generator came up from empty nodes (offset, tt, commit 9ad51b6 with the new settings). A 0.1 us limit with trtol 14 and a 2 us limit with trtol 7 both passed the start-up of the same sample, and 0.5 us with trtol 14 failed. The bench clock now carries flat PWL corners every 250 ns through its first two periods, which hold the steps short there, and the three samples then passed. The settling clock has the same kind of marks inside its stretched phases, and its first p1 lasts 1 us, because an idle clk at the start also stalled int_bp_settling at 1.5 us.

## 2 us steps in the 250 Hz range
On the 1 kHz range a 2 us step limit with trtol 14 moved Q by at most 0.0034 dB, f0 by 0.007% and the centre gain by 0.005 dB at tt, slow and fast (impulse, against 0.1 us runs of commit 9ad51b6). On the 250 Hz range, whose loop coefficients are four times smaller, the same setting moved the centre gain to +0.156 dB and Q to 14.149 dB at slow, with eight to twenty times the fit residual, and f0 by 0.08% at tt. The range change's fit after the change read Q from 13.44 to 14.25 dB over 80 to 200 fitted cycles, and the model bench's 120-cycle fit moved q_diff_db by up to 0.18 dB. The 250 Hz runs of the impulse, range-change and model benches keep the 0.1 us limit, with trtol 14, which alone moved nothing (range change at tt, Q within 0.003 dB and f0 within 0.003%). Two more settings were tried on the impulse bench at tt and rejected: chgtol=1e-13 moved the 250 Hz Q by +0.054 dB and its gain by +0.058 dB, and reltol=1e-3 moved them by +0.17 and +0.31 dB.

## Comparison runs stopped by the run time limit
The first reference runs of the impulse and settling benches were stopped by signoff's default limit of 30 minutes a run, at about 700 CPU s, because other simulations shared the cores (load 13 to 19 on 8 cores). The long benches now set minutes to 60 or 90, so that a machine with two cores shared by both configurations does not stop them.

## Preset of the held int_lp
The settling bench's held int_lp once integrated a constant input for 12 samples, which set the length of the whole record (480 us). An ideal switch that held the driving int_lp's C2 at vcm + 150 mV left its output at 0.5212 V instead of 0.500 V (tt, 1 kHz), and the new stimulus check refused the record, because the output had not recovered from the charge that C2 passed to it before the switch opened. Holding C2 at 150 mV from the output instead drove out_lp into the junctions at 250 Hz and pulled vcm below ground, because the holding amplifier cannot absorb C2 times 150 mV. The switch now stays relative to the output and an F source takes its current off the output again, and the held levels are within 1.1 mV of the intended level at every corner. With clk high from 0 us, the int_lp under test held a level 15 mV off and stepped by 7.3 and -41.2 mV instead of about 24 mV, because C3 had not yet stored the amplifier's offset, so the periods now start at 12.5 us and the bias starts within a p2.

## Settling read slower on the shorter record
On the 188.5 us record the settling rows read up to 0.19 us slower than on the 480 us record: 10.18 and 10.19 us against 10.03 and 9.995 us at ss, 1.08 V, 70 C, and 7.98 against 7.76 us at slow, 250 Hz (settling, circuit of commit 9ad51b6). Every int_bp step carries an extra -0.3 to -0.6 mV, so the copy stepped up moves less. Releasing int_bp's clear at 37.5 us instead of 100 us changed nothing, and the cause is not found. The shorter record is kept, because it is the slower one, and the 10% margin on settling stays open.

## Range-change rows blind to clear
The pole fit after the range change takes up whatever clear leaves as a free response with the same poles, so on the loop model of the measurement's tests a clear that empties nothing gave the same f0 error (0.539%) and Q (13.997 dB) as a working one. The bench now records out_lp and holds both outputs at the end of the last p2 under clear: out_bp is -0.16 to -0.20 mV and out_lp -0.39 to -1.10 mV from vcm on transistors, against 22 to 24 mV for a clear that empties nothing on the loop model.

## Switch-charge block simulation
The first block simulations of int_lp's switch charge forced out_bp, and then stepped it at the clock edge, so out_bp moved while int_lp's sampling switch was still closed after its summing node had been released, and the readings split by 8 fC with the direction of the step. Each level is now set 1 us into p1. Reading the charge from out_lp's step left 0.2 fC of the previous step in each reading, because out_lp has not fully settled at the end of p1, so the charge is read from the voltage across C2. At slow, 250 Hz, ngspice stopped at 2.77 us with 'timestep too small' on clkn, with a 2 or 1 us step limit, and the block simulation retries once with a 40 ns print step on that message alone.
