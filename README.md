# RIEVA

RIEVA is a micropower switched-capacitor band-pass filter for IHP SG13G2. It selects the band of a wearable heart-sound sensor: Q of 5, unity centre gain, and a centre frequency f0 of 1 kHz or 250 Hz from a 40 kHz clock, chosen by one pin. It is a two-integrator state-variable loop in which both integrators use the finite-gain-insensitive scheme of "Reduction of finite-gain effect in switched-capacitor filters" (Nagaraj, Singhal, Viswanathan and Vlach, Electronics Letters, 1985, Fig. 1). Auxiliary capacitors C3 and C4 hold the output through the offset phase and store the previous error sample, so the OTA needs only a single folded-cascode stage well under a microamp.

```
 clk ──► clockgen ──► p1 p1d p2 p2d and complements ──► every switch
                 └──► p2_out (out_bp is valid at its falling edge)
 iref ─► bias ──► vbp vbpc vbnc vbn ──► ota_bp in int_bp, ota in int_lp

               ┌──────────── Cd, damping ◄──────────────┐
 vin ── Cin ──►│ int_bp (integrates in p2, holds in p1) ├──► out_bp ── Cc2 ──► int_lp (integrates in p1) ──► out_lp
               │ C2A, range_bank adds 3 x C2A            │                     C2B, range_bank adds 3 x C2B     │
               └──────────── Cc1 ◄────────────────────────────────────────────────────────────────────────────┘

 range_req, rst_n ──► rieva_ctrl ──► range_sel, clear ──► both integrators and both range banks
                                └──► ready
```

The IP is delivered as the transistor-level filter macro (`spice/`, with the drawn core int_bp in `layout/`), the range-control logic `rieva_ctrl` (`rtl/`, synthesisable SystemVerilog) and a real-number model `rieva_model` (`model/`) for chip-level simulation.

## Results

The figures below come from `.ci/run` on a fresh clone of commit 2a73246 with an empty HOME, which ran the unit tests and `signoff run` on both configurations with ngspice 45, Icarus Verilog 13 and the stock OpenROAD flow on this machine. The whole-filter benches simulate int_bp from its extracted layout (Magic, capacitance only) and every other block from its schematic with junction areas and estimated wire loads. The signoff table labels every row "met on the schematic", although the decks use the extracted core. The block benches (ota_dc, stability, tgate, clockgen) are schematic. `spice/c2_array.spice` is typed out by `spice/c2_array.py`, `spice/rieva_ctrl.spice` by `tools/ctrl_netlist.py` and the bench clocks by `benches/clocks.py`. Every other netlist is hand-written. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives).

| row | limit | worst | where | status |
|---|---|---|---|---|
| Q (pole fit, 200 cycles) | 13.48 to 14.48 dB | 14.074 dB (Q 5.055) | fast, 1 kHz | met at every corner and range (13.964 to 14.074 dB) |
| f0 error | within 3% | +0.744% | tt, 250 Hz | met (-0.073 to +0.744%) |
| centre gain, tt | within 0.25 dB | +0.024 dB | tt, 1 kHz | met (-0.002 to +0.024 dB) |
| centre gain, every corner | within 0.5 dB | +0.032 dB | fast, 1 kHz | met (-0.014 to +0.032 dB) |
| OTA DC gain, worse of ota and ota_bp | at least 40 dB | 59.3 dB | fast | met |
| OTA gain over 0.50 to 0.80 V (own row) | at least 40 dB | 57.0 dB | fast | met |
| the same at slow and 70 C (own row) | at least 40 dB | 53.6 dB | slow, 70 C | met |
| settling to 0.1% | at most 11 us | 8.21 us | tt, 250 Hz | met (7.98 to 8.21 us) |
| settling at slow and 70 C (own row) | at most 11 us | 10.19 us | slow, 70 C, 250 Hz | met, but not within the 9.9 us of a 10% margin (open) |
| phase margin | at least 60 deg | 82.3 deg | fast, 250 Hz | met |
| output offset, mean and 3 sigma | within 10 mV | 0.535 mV | tt, 30 samples | met |
| supply current with iref | at most 3 uA | 2.82 uA | tt | met, within 10% of the limit (open) |
| input-referred noise (estimate) | at most 200 uVrms | 190.2 uVrms | fast, 1 kHz | met (88.5 to 190.2 uVrms), within 10% of the limit (open) |
| model Q minus transistor Q | within 0.3 dB | +0.025 dB | fast, 250 Hz | met (+0.009 to +0.025 dB) |
| THD at 300 mVpp and f0, model (stretch) | at most -55 dBc | -86.8 dBc | fast, 1 kHz | met (-111.1 to -86.8 dBc), model without the switch charge |
| f0 error after the range change (own row) | within 3% | +0.742% | slow | met (+0.716 to +0.742%) |
| Q after the range change (own row) | 13.48 to 14.48 dB | 13.960 dB | fast | met (13.960 to 13.977 dB) |
| out_bp at the end of clear (own row) | within 2 mV | -0.202 mV | slow | met (-0.164 to -0.202 mV) |
| out_lp at the end of clear (own row) | within 4 mV | -1.095 mV | tt | met (-0.395 to -1.095 mV) |
| rieva_ctrl bench failures, RTL and synthesised netlist | 0 | 0 of 9634 checks each | Icarus | met |
| rieva_ctrl outputs unknown after reset, RTL and synthesised netlist | 0 | 0 | Icarus | met |
| rieva_ctrl setup slack, 5% derate | at least 0 ns | 7498.9 ns | slow Liberty | met (7499.5 ns fast) |
| rieva_ctrl hold slack, 5% derate | at least 0 ns | 0.098 ns | fast Liberty | met (0.375 ns slow) |
| rieva_ctrl routing, antenna and DRC violations | 0 | 0 | routed and filled block | met |
| switch on-resistance (own row) | at most 50 kohm | 35.7 kohm | slow | met |
| clock non-overlap (own row) | at least 5 ns | 11.9 ns | fast | met |
| bottom-plate delay (own row) | at least 5 ns | 11.9 ns | fast | met |
| p2_out skew (own row) | at least -3 ns | +0.51 ns | fast | met |

The run exited 0 with SIGNOFF PASS for both configurations and 351 unit tests passed. It took 2280 s (38 minutes) and 15865 CPU s (264 CPU minutes) on 8 cores, against the aims of 30 minutes and 160 CPU minutes, so that run missed both aims. Read from the CPU time of each simulator process while the run went on, the five largest benches were the six impulse runs (94.9 CPU minutes), the 30 offset samples (48.1), the model bench (39.1, most of it its three 250 Hz transistor runs), the range change (30.1) and the settling bench (22.5). At about 4 CPU s a clock cycle of the whole filter with the cores shared, the specification's 200-cycle fits at six corner-ranges take about 90 CPU minutes on their own. A 2 us step limit, which the 1 kHz runs now take, moved the 250 Hz figures (Q by 0.17 dB and gain by 0.16 dB at slow), so the 250 Hz runs keep 0.1 us. On a machine with two cores the same run would need more than 120 minutes. The comparison runs behind each setting and record length are in `doc/simulator_settings.md` and `doc/offset_length.md`, and the attempts in `doc/failures.md`. After that run the offset record was cut from 20 to 16 cycles (commit 74e2eae), which moves mean plus 3 sigma by less than 1 uV on the 14 samples compared, and the settling clock got marks through its start-up, after the settling bench stopped at its start at ss, 1.32 V, 0 C in the crossings record. A `.ci/run` on a fresh clone of commit c2b7bee, which holds both changes and these documents, with an empty HOME and nothing else running, then exited 0 with SIGNOFF PASS for both configurations, 351 unit tests passed and an offset mean plus 3 sigma of 0.536 mV. It took 2015 s (34 minutes) and 14444 CPU s (241 CPU minutes); its five largest benches took 87.3 (impulse), 39.0 (offset), 36.3 (model), 26.4 (range change) and 23.2 CPU minutes (settling). The commits after it change only documents. A `.ci/run` on a fresh clone of commit 2c70a8b, with an empty HOME and nothing else running, exited 0 with SIGNOFF PASS for both configurations, 351 unit tests passed and the worst figure of every row as in the table above, save the offset, 0.536 mV as in the run of commit c2b7bee. It took 1163 s (19 minutes) and 8202 CPU s (137 CPU minutes) on 8 cores, within both aims, on the machine of a later session: the same circuits and benches took 1.76 times less CPU than in the run of commit c2b7bee. A second `.ci/run` on the same machine, on a fresh clone of commit d578572 (a longer pending list), exited 0 with SIGNOFF PASS for both configurations and 351 unit tests passed, in 1302 s (22 minutes) and 9234 CPU s (154 CPU minutes). The cost thus moves with the machine and from run to run, and 154 CPU minutes lie within 10% of the 160, so R17 stays open; on two cores of this speed the run would take at least 77 minutes.

The drawn core has its own configuration, `signoff/int_bp.toml`: zero DRC errors in the kit's KLayout deck, an LVS match, an area of 192.7 x 172.0 um, int_bp settling alone in 7.98 to 8.21 us with its Cc1 driven by a held int_lp, the project's own kit-rule rows at zero, and the planted dropped-tie fault caught (12 LU.b violations).

Four faults are planted, each a patch that signoff applies to a copy, and all four were caught in that run. `tgate_short_nmos` (a minimum-length switch NMOS) fails the switch on-resistance row with 130.9 kohm at slow. `bias_cascode_sink_short` (the sink of the PMOS cascode line drawn at 3.2 um instead of 32 um) fails the OTA gain row over the swing with 30.7 dB at slow. It moves the model too (runs on patched copies of an earlier circuit, commits 443a57f and ee30cac: the model's THD rose from -109.2 to -62.8 dBc at tt, 1 kHz). `ctrl_one_flop_sync` (a one-flop request synchroniser) gives 49 failures in the logic bench, and 49 in the same bench on its synthesised netlist (run by hand on a patched copy). `int_bp_switch_ties_dropped` breaks LU.b in the drawn core.

The range change runs with rieva_ctrl acting. In range_change_cosim the whole filter runs on transistors at 1 kHz with a tone, rieva_ctrl takes a request for 250 Hz, raises clear for four periods, moves range_sel 3.3 periods after the request, and releases clear. out_bp and out_lp are read at the end of the last p2 under clear, where a clear that empties nothing would leave 22 to 24 mV, and the 250 Hz impulse response is then fitted over 100 cycles. rieva_ctrl runs from its RTL in Icarus Verilog through ngspice's d_cosim, built by the Makefile and reached by the deck through $ROOT, with bridges that switch at vdd/2 and drive the pins through 1 kohm with 0.5 ns edges. The same run with rieva_ctrl as the kit's standard cells (`make range_change_gates`) took four to five times as long and stopped with 'timestep too small' before the impulse in every attempt, although its record up to then matches the co-simulation. For the same reason the other whole-filter benches keep their bench sources for range_sel and clear.

Records kept outside CI: `make crossings` (commit 74e2eae, with the settling rows rerun after the start-up stall that the commit mends) met every row at the crossings of the operating range; the table is in `doc/crossings.md`. `make swing` fits the start-up of the pole pair with the harmonics on a clock that covers the run, and reads -86.4 dBc (1 kHz) and -86.8 dBc (250 Hz) at tt, 300 mVpp (circuit of commit 31fa10a, int_bp from its schematic). `make model_charge` runs the model with int_lp's switch charge from its block simulation: it reads -93.2 dBc (1 kHz) and -92.0 dBc (250 Hz) at tt, 300 mVpp (commit 2a73246), 6.8 and 5.2 dB below the transistor records, so the aim of 6 dB is met at 250 Hz and missed by 0.8 dB at 1 kHz. `make gain_check` is quoted in the datasheet.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints. It holds the parts not built yet: the fully differential version, the whole drawn macro, and the drawn and extracted int_lp, range banks, clock generator and bias, which run from their schematics. Findings that stay open are marked in `doc/design_review.rst`: the CI time (R17), the margins on noise, settling and supply (R18), the model's switch charge at 1 kHz and in CI, the cascode headroom at the top of the swing at 1.08 V and 70 C, the integration section of the datasheet, and the layout points of the drawn core.

## Use

Two commands set up and exercise a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make filter` | the main job: the whole filter on transistors at tt in both ranges, printing Q, f0 and centre gain, and writing the impulse-response plots `doc/plots/impulse_1khz_tt.png` and `doc/plots/impulse_250hz_tt.png` |
| `make test` | the unit tests of the project's measurements, then `signoff run` on `signoff/rieva.toml` (the whole filter at every corner, the model against the transistors, and the bench and stock flow of the range-control logic) and on `signoff/int_bp.toml` (the drawn core: DRC, LVS, extraction and its own rows) |

`make BENCH` runs one bench at every corner of its rows (for example `make settling`), and `make layout` builds the GDS of the drawn core from its Magic script. Records that take longer are kept outside CI: `make crossings` runs each block's shortest bench at the crossings of the operating range and writes `doc/crossings.md`, `make swing` runs the whole filter at 300 mVpp and f0 (about an hour on two cores), `make model_charge` runs the model's THD bench at tt with int_lp's switch charge from its block simulation, `make gain_check` runs the model bench with the bias reference raised twentyfold, and `make model_plots` draws the model's Q against OTA gain and THD against amplitude (about half an hour on two cores, after gain_check). The impulse plots in `doc/plots` are generated by `make filter`, and the layout plot by `make layout_plot`.

The project needs these tools, which the machine image provides: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic, GNU make, Icarus Verilog, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, KLayout, Python 3 with numpy, matplotlib, pytest and KLayout's Python module (`.ci/run` installs the four packages from PyPI), and `signoff`, the sign-off command of this workplace. `signoff run` prints its verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Documents

The datasheet (`doc/datasheet.md`) gives the pins, the timing of the clock and of the range change, the characteristics, the model and the logic. The design review and its tests are in `doc/design_review.rst`, and each design failure met so far is in `doc/failures.md`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice` | one subcircuit a file: `ota`, `ota_bp`, `bias`, `clockgen`, `tgate`, `integrator`, `bp_branches`, `lp_branch`, `noise_load`, `wire_estimate`, `c2_array`, `int_bp`, `int_lp`, `range_bank`, the top level `rieva`, and the generated gate-level `rieva_ctrl` |
| `layout` | the Magic script of the drawn core int_bp and its plot script |
| `rtl` | the range-control logic `rieva_ctrl` |
| `model` | the real-number model `rieva_model` |
| `flow` | the stock-flow settings of rieva_ctrl, and the kit's filler scripts, copied from the IHP SG13G2 kit (Apache License 2.0) and changed where their comments say |
| `benches` | ngspice decks, one a bench, the shared fixture of the whole filter, the bench clocks with their generator, and the SystemVerilog testbenches of the model and the logic |
| `tools` | the project's measurements: the pole fit of the sampled output, the settling time, the noise estimate, the swing record, the kit-rule script, the crossings table, the model bench and its THD bench and plots, and the logic bench and flow scripts |
| `tests` | unit tests of the measurements, their text cases and the planted faults |
| `signoff` | the configurations, the copies of the locked limits and the pending list |
| `doc` | datasheet, design review, failure notes, crossings record and plots |
