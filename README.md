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

The figures below come from `.ci/run` on a fresh clone of commit ee30cac with an empty HOME, which ran the unit tests and `signoff run` on both configurations with ngspice 45, Icarus Verilog 13 and the stock OpenROAD flow on this machine. The whole-filter benches simulate int_bp from its extracted layout (Magic, capacitance only) and every other block from its schematic with junction areas and estimated wire loads. The signoff table labels every row "met on the schematic", although the decks use the extracted core. The block benches (ota_dc, stability, tgate, clockgen) are schematic. `spice/c2_array.spice` is typed out by `spice/c2_array.py` and the bench clocks by `benches/clocks.py`. Every other netlist is hand-written. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives).

| row | limit | worst | where | status |
|---|---|---|---|---|
| Q (pole fit, 200 cycles) | 13.48 to 14.48 dB | 14.072 dB (Q 5.054) | tt, 1 kHz | met at every corner and range (13.959 to 14.072 dB) |
| f0 error | within 3% | +0.76% | tt, 250 Hz | met (-0.06 to +0.76%) |
| centre gain, tt | within 0.25 dB | +0.040 dB | tt, 1 kHz | met (-0.002 to +0.040 dB) |
| centre gain, every corner | within 0.5 dB | +0.040 dB | tt, 1 kHz | met (-0.020 to +0.040 dB) |
| OTA DC gain | at least 40 dB | 68.3 dB | fast | met |
| OTA gain over 0.50 to 0.80 V (own row) | at least 40 dB | 63.5 dB | slow | met |
| settling to 0.1% | at most 11 us | 7.50 us | tt, 250 Hz | met (7.11 to 7.50 us) |
| settling at slow and 70 C (own row) | at most 11 us | 9.40 us | slow, 70 C, 250 Hz | met |
| phase margin | at least 60 deg | 85.3 deg | slow, 250 Hz | met |
| output offset, mean and 3 sigma | within 10 mV | 0.553 mV | tt, 30 samples | met |
| supply current with iref | at most 3 uA | 2.39 uA | tt | met |
| input-referred noise (estimate) | at most 200 uVrms | 174.2 uVrms | fast, 1 kHz | met (84.4 to 174.2 uVrms) |
| model Q minus transistor Q | within 0.3 dB | +0.026 dB | tt, 250 Hz | met (+0.001 to +0.026 dB) |
| THD at 300 mVpp and f0, model (stretch) | at most -55 dBc | -91.8 dBc | slow, 1 kHz | met (-112.0 to -91.8 dBc) |
| rieva_ctrl bench failures | 0 | 0 of 9634 checks | Icarus | met |
| rieva_ctrl outputs unknown after reset | 0 | 0 | Icarus | met |
| rieva_ctrl setup slack, 5% derate | at least 0 ns | 7498.9 ns | slow Liberty | met (7499.5 ns fast) |
| rieva_ctrl hold slack, 5% derate | at least 0 ns | 0.098 ns | fast Liberty | met (0.375 ns slow) |
| rieva_ctrl routing, antenna and DRC violations | 0 | 0 | routed and filled block | met |
| switch on-resistance (own row) | at most 50 kohm | 35.7 kohm | slow | met |
| clock non-overlap (own row) | at least 5 ns | 11.9 ns | fast | met |
| bottom-plate delay (own row) | at least 5 ns | 11.9 ns | fast | met |
| p2_out skew (own row) | at least -3 ns | +0.51 ns | fast | met |

The run ended in SIGNOFF PASS for `signoff/rieva.toml` and for `signoff/int_bp.toml`, with 219 unit tests passed, and took 2692 s on 8 cores while other simulations shared the machine. A second `.ci/run` on a fresh clone of commit cd20ac2, with nothing else running, gave the same verdicts and figures in 2348 s (39 min, 286 CPU minutes), which is above the 30-minute aim of CI. The 30 offset samples take about 149 CPU minutes of it, the six impulse runs 55 and the model bench's own transistor runs 39. The analog figures equal those of the earlier run on commit d42e438, as the circuit has not changed since. The THD row is judged on the model, and the transistor swing record in the datasheet is 36 to 52 dB worse than the model, so that row says nothing about the switch and capacitor nonlinearities of the real filter.

The drawn core has its own configuration, `signoff/int_bp.toml`: zero DRC errors in the kit's KLayout deck, an LVS match of 80 devices and 20 ports, an area of 192.7 x 172.0 um, 676 fF of extracted wiring, int_bp settling alone in 6.38 to 7.22 us, the project's own kit-rule rows at zero (LU.b worst distance 2.455 um), and the planted dropped-tie fault caught.

Four faults are planted, each a patch that signoff applies to a copy, and all four were caught in that run. `tgate_short_nmos` (a minimum-length switch NMOS) fails the switch on-resistance row. `bias_cascode_sink_short` (the sink of the PMOS cascode line drawn at 3.2 um instead of 32 um) fails the OTA gain row over the swing: with it the gain over 0.50 to 0.80 V falls to 36.6 dB at tt and 28.9 dB at slow. It moves the model too. In separate runs on patched copies (`signoff sim` of model on commit 443a57f and of model_thd on commit ee30cac, at tt and slow), the model's ota_bp gain over the swing fell from 70.4 to 36.9 dB at tt and to 28.9 dB at slow, and its THD rose from -109.2 to -62.8 dBc (tt, 1 kHz), -65.8 dBc (tt, 250 Hz), -49.1 dBc (slow, 1 kHz) and -51.8 dBc (slow, 250 Hz). Q of the model and of the transistors moved by less than 0.01 dB, because the impulse response stays near vcm. `ctrl_one_flop_sync` (a one-flop request synchroniser) gives 49 failures in the logic bench. `int_bp_switch_ties_dropped` breaks LU.b in the drawn core.

Three records are kept outside CI. `make crossings` (commit 3729ae3) met every row at the crossings of the operating range, with a worst noise estimate of 175.4 uVrms (ff, 1.08 V, 70 C) and a worst settling time of 9.40 us (ss, 1.08 V, 70 C); the table is in `doc/crossings.md`. `make swing` (the transistor THD record) and `make gain_check` (the model's Q against the transistors with the OTA gain lowered to 37 dB) are quoted in the datasheet.

The open items, with their reasons, are listed in `signoff/pending`, which CI prints. It is empty.

## Use

Two commands set up and exercise a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make filter` | the main job: the whole filter on transistors at tt in both ranges, printing Q, f0 and centre gain, and writing the impulse-response plots `doc/plots/impulse_1khz_tt.png` and `doc/plots/impulse_250hz_tt.png` |
| `make test` | the unit tests of the project's measurements, then `signoff run` on `signoff/rieva.toml` (the whole filter at every corner, the model against the transistors, and the bench and stock flow of the range-control logic) and on `signoff/int_bp.toml` (the drawn core: DRC, LVS, extraction and its own rows) |

`make BENCH` runs one bench at every corner of its rows (for example `make settling`), and `make layout` builds the GDS of the drawn core from its Magic script. Records that take longer are kept outside CI: `make crossings` runs each block's shortest bench at the crossings of the operating range and writes `doc/crossings.md`, `make swing` runs the whole filter at 300 mVpp and f0 (about an hour on two cores), `make gain_check` runs the model bench with the bias reference raised twentyfold, and `make model_plots` draws the model's Q against OTA gain and THD against amplitude (about half an hour on two cores, after gain_check). The impulse plots in `doc/plots` are generated by `make filter`, and the layout plot by `make layout_plot`.

The project needs these tools, which the machine image provides: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic, GNU make, Icarus Verilog, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, KLayout, Python 3 with numpy, matplotlib, pytest and KLayout's Python module (`.ci/run` installs the four packages from PyPI), and `signoff`, the sign-off command of this workplace. `signoff run` prints its verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Documents

The datasheet (`doc/datasheet.md`) gives the pins, the timing of the clock and of the range change, the characteristics, the model and the logic. The design review and its tests are in `doc/design_review.rst`, and each design failure met so far is in `doc/failures.md`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice` | one subcircuit a file: `ota`, `ota_bp`, `bias`, `clockgen`, `tgate`, `integrator`, `bp_branches`, `lp_branch`, `noise_load`, `wire_estimate`, `c2_array`, `int_bp`, `int_lp`, `range_bank` and the top level `rieva` |
| `layout` | the Magic script of the drawn core int_bp and its plot script |
| `rtl` | the range-control logic `rieva_ctrl` |
| `model` | the real-number model `rieva_model` |
| `flow` | the stock-flow settings of rieva_ctrl, and the kit's filler scripts, copied from the IHP SG13G2 kit (Apache License 2.0) and changed where their comments say |
| `benches` | ngspice decks, one a bench, the shared fixture of the whole filter, the bench clocks with their generator, and the SystemVerilog testbenches of the model and the logic |
| `tools` | the project's measurements: the pole fit of the sampled output, the settling time, the noise estimate, the swing record, the kit-rule script, the crossings table, the model bench and its THD bench and plots, and the logic bench and flow scripts |
| `tests` | unit tests of the measurements, their text cases and the planted faults |
| `signoff` | the configurations, the copies of the locked limits and the pending list |
| `doc` | datasheet, design review, failure notes, crossings record and plots |
