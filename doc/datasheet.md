# RIEVA datasheet

RIEVA is a second-order switched-capacitor band-pass filter for IHP SG13G2, built for the band-select stage of a wearable heart-sound sensor. It runs from 1.08 to 1.32 V at 0 to 70 C, draws 2.4 uA, and is clocked at 40 kHz. One pin selects a centre frequency of 1 kHz or 250 Hz with a Q of 5 and unity centre gain in both ranges.

## Operation

The filter is a lossless-discrete-integrator loop of two integrators. int_bp takes the input sample and the damping and loop charges and integrates in p2. int_lp integrates out_bp in p1. The sampled loop is

    V1(n) (1 + kd) = V1(n-1) + kin Vin(n-1/2) - k1 V2(n-1/2)
    V2(n+1/2)      = V2(n-1/2) + k2 V1(n)

with kin = Cin/C2A, kd = Cd/C2A, k1 = Cc1/C2A and k2 = Cc2/C2B. The poles have a radius of 1/sqrt(1 + kd), so Q is set by kd, and the centre gain is Cin/Cd. With a unit capacitor Cu of 350 fF, Cin = Cd = Cu, Cc1 = Cc2 = 5 Cu and C2A = C2B = 31.6 Cu, which puts the ideal poles at 1000.5 Hz with a Q of 5.044. range_sel adds three more copies of C2A and C2B, which divides every coefficient by four and moves the ideal poles to 251.35 Hz with a Q of 5.010. Q and the centre gain do not change with the range.

int_bp drives the larger load (the 0.5 pF pin, Cc2 of int_lp and its own noise load), so its OTA (`ota_bp`) runs at one and a half times the 0.8 uA of int_lp's OTA. Both integrators carry a 3 pF noise load on their outputs, which narrows the OTA noise bandwidth. int_lp uses three units for C3 and C4 where int_bp uses two, because the kT/C of int_lp's C4 switches reaches int_bp through Cc1 five times larger than an input sample.

Each integrator uses the finite-gain-insensitive scheme of "Reduction of finite-gain effect in switched-capacitor filters" (Nagaraj, Singhal, Viswanathan and Vlach, Electronics Letters, 1985, Fig. 1 and eqns. 1 and 2). In the offset phase C4 holds the output and C3 samples the OTA's error voltage, and C2 floats. In the integration phase C3 sits in series with the OTA input, so the finite-gain error is multiplied by (1 - z^-1). The same sample removes the OTA offset from the integrated charge. The switches from the summing node to vcm and from C4 to the OTA input open on the early phase, and the branch switches on the delayed phase, so the signal-dependent channel charge of the branch switches stays out of the stored samples.

## Timing

| phase | when | what happens |
|---|---|---|
| p1 | clk high, shortened by the non-overlap | int_bp holds and samples vin; int_lp integrates |
| p2 | clk low, shortened by the non-overlap | int_bp integrates; int_lp holds and samples out_bp |
| p1d, p2d | fall 11 to 27 ns after p1 and p2 | the branch switches open |

vin is sampled at the end of p1, which follows the falling edge of clk. out_bp is valid at the end of p2, which is the falling edge of p2_out and follows the rising edge of clk. A next stage must sample out_bp on the falling edge of p2_out. During p1 out_bp carries the hold-phase error, which is the int_bp OTA offset held on C4 (see the table below).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vcm | input | virtual ground near 0.65 V from a 10 kohm source, decoupled by 5.4 pF inside the IP |
| iref | input | 100 nA sunk by the IP |
| clk | input | 40 kHz, duty 45 to 55%, full swing with 10 ns edges |
| vin | input | signal around vcm, 300 mVpp at f0 for 300 mVpp out |
| range_sel | input | 0 selects 1 kHz, 1 selects 250 Hz; change it only while clear is high |
| clear | input | high empties C2 and the range banks of both integrators |
| out_bp | output | band-pass output, valid at the falling edge of p2_out, load up to 0.5 pF |
| out_lp | output | low-pass output, unbuffered, for test |
| p2_out | output | buffered p2 for the sampling clock of the next stage, load up to 0.5 pF |

## Characteristics

The figures are from `signoff run signoff/rieva.toml` on commit d42e438 at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives), in both ranges where the range matters. Whole-filter figures (marked E) simulate int_bp from its extracted layout and the other blocks from their schematics. Block figures (marked S) are from the schematic. The min and max columns hold the extremes over the three corners.

| parameter | min | typ (tt) | max | unit | view | notes |
|---|---|---|---|---|---|---|
| centre frequency, range_sel 0 | 999.40 | 999.60 | 999.83 | Hz | E | pole fit to 200 samples of the impulse response |
| centre frequency, range_sel 1 | 251.87 | 251.90 | 251.90 | Hz | E | f0 error at most +0.76% |
| Q | 4.988 | 5.054 (1 kHz), 4.997 (250 Hz) | 5.054 | | E | 13.959 to 14.072 dB |
| centre gain | -0.020 | +0.040 | +0.040 | dB | E | peak of the fitted transfer function |
| supply current, iref included | | 2.39 | | uA | E | clocked at 40 kHz |
| input-referred noise, 20 Hz to 2 kHz, range_sel 0 | 142.3 | 155.0 | 174.2 | uVrms | E | estimate, see below |
| input-referred noise, 20 Hz to 2 kHz, range_sel 1 | 84.4 | 90.8 | 101.0 | uVrms | E | estimate |
| output offset at the end of p2 | 0.478 | 0.510 (mean) | 0.536 | mV | E | 30 mismatch samples at tt, sigma 0.014 mV |
| hold-phase error on out_bp during p1 | -8.6 | +0.61 (mean) | +10.6 | mV | E | same 30 samples, sigma 5.5 mV |
| integrator settling to 0.1% | | 7.26 (1 kHz), 7.50 (250 Hz) | 7.50, and 9.40 at slow and 70 C | us | E | 150 mV steps on every input branch |
| OTA DC gain, ota | 68.3 | 72.4 | | dB | S | output at vcm |
| OTA DC gain, output 0.50 to 0.80 V | 63.5 | 71.0 | | dB | S | |
| OTA phase margin, worst feedback configuration | 85.3 | 87.2 | | deg | S | both OTAs, both phases |
| switch on-resistance, 0.45 to 0.85 V | | 7.2 | 35.7 | kohm | S | |
| clock non-overlap | 11.9 | 16.8 | | ns | S | clk duty 45 to 55% |
| clock generator current | 58 | 65 | 85 | nA | S | with 0.5 pF on p2_out |

The offset is measured at the end of p2, where C3 has removed the OTA offset. During p1 out_bp is held by C4 and carries the offset of int_bp's OTA, which reached 10.6 mV in one of the 30 samples. A next stage must therefore sample out_bp on the falling edge of p2_out.

### Noise

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. `tools/noise_estimate.py` counts the kT/C charge left by every switch that opens, with the capacitances read from the netlist under test (int_bp extracted), and folds each OTA's `.noise` spectrum at the 40 kHz clock. Every source is taken through the filter's transfer to out_bp at the end of p2 and referred to the input. The estimate leaves out the OTA's response while a switch opens, which puts it about 1 to 1.6 uVrms low at the fast corner. The largest terms at the fast corner in the 1 kHz range, the worst case, are:

| source | uVrms |
|---|---|
| int_bp OTA, hold phase | 65.0 |
| int_bp OTA, integration phase | 61.0 |
| int_bp C4 switch to inm | 68.6 |
| int_lp C4 switch to inm | 66.2 |
| int_lp OTA, integration phase | 54.5 |
| int_lp OTA, slow (1/f) part | 50.7 |
| int_bp C2 switch to sum | 39.9 |
| int_bp summing-node reset | 39.5 |
| int_lp OTA, hold phase | 37.7 |
| int_lp C4 switch to vcm | 36.8 |
| int_lp C2 switch to sum | 30.4 |
| int_lp summing-node reset | 29.9 |
| total | 174.2 |

### Crossings and swing

Each block's shortest bench was also run at the crossings of the operating range (`make crossings`, commit 3729ae3, table in `doc/crossings.md`): ss at 1.08 V and 70 C, ff at 1.08 V and 70 C, ff at 1.32 V and 0 C, ss at 1.32 V and 0 C, and the passives against the transistors (ff with worst-case passives, ss with best-case passives). Every row was met. The worst figures were a settling time of 9.40 us and an OTA gain over the swing of 50.0 dB, both at ss, 1.08 V, 70 C, and a noise estimate of 175.4 uVrms at ff, 1.08 V, 70 C.

The whole filter was run with a sine at f0 giving 300 mVpp at out_bp (`make swing` on commit 1f3bcfc, int_bp extracted). out_bp is sampled at the end of p2, and the last 160 samples are taken with a coherent DFT.

| corner | range | out_bp (mVpp) | gain at f0 (dB) | THD (dBc) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| tt | 1 kHz | 300.2 | +0.01 | -73.5 | -74.8 | -81.3 |
| tt | 250 Hz | 295.2 | -0.14 | -60.1 | -60.9 | -69.4 |
| ss, 1.08 V, 70 C | 1 kHz | 301.3 | +0.04 | -69.6 | -70.4 | -79.2 |
| ss, 1.08 V, 70 C | 250 Hz | 295.9 | -0.12 | -60.2 | -61.0 | -69.2 |

An earlier run of the same record on the schematic, before int_lp's third C3 and C4 unit (circuit of commit e4e8098), gave THD within 0.4 dB of these figures.

The 250 Hz range is 10 to 13 dB more distorted than the 1 kHz range, mostly in the second harmonic. The cause has not been found yet.

## Drawn core

int_bp is drawn by `layout/int_bp.tcl` from the kit's device generators and measures 192.7 x 172.0 um. Its unit capacitors form one array of 9 x 5 identical 350 fF units inside a ring of dummy units, with the branch capacitors in the row next to the switches and C3 and C4 side by side. The fraction unit of C2 sits near the centre. The input pair is interleaved with dummies at both ends, and the folding sources and cascodes are interleaved. The two 1.5 pF noise-load capacitors sit beside the switches. The extraction adds 676 fF of wiring in all, of which 81 fF is on sum, 41 fF on inm, 242 fF on out and 127 fF on c2l.

![drawn int_bp](plots/int_bp_layout.png)

The core passes the kit's KLayout DRC with zero errors and matches its schematic in LVS. The project's own script measures LU.b (worst distance from N+ to a substrate tie 2.455 um against 20 um) and the wide-metal spacing rules, with zero violations (`signoff run signoff/int_bp.toml`, commit 3729ae3).

## Impulse response

The plots show out_bp sampled at the end of p2 after a single 150 mV input sample, with the fitted pole pair. They are written by `make filter` from the whole filter at tt, with int_bp extracted, here from a fresh clone of commit 1f3bcfc with an empty HOME.

![impulse response, 1 kHz range, tt](plots/impulse_1khz_tt.png)

![impulse response, 250 Hz range, tt](plots/impulse_250hz_tt.png)

## Limitations

- Only int_bp is drawn. The clock generator, bias, int_lp and the range banks are simulated from their schematics with estimated wire loads.
- The input-referred noise is an estimate from kT/C and OTA .noise folded at the clock rate, because ngspice has no periodic noise analysis.
- out_bp is valid only at the end of p2. During p1 it carries the OTA offset of int_bp, up to about 10 mV.
- The settling steps starve the PMOS cascodes of both OTAs for a short time (down to 0.01 nA at the slow corner). The settling rows are met with that recovery included.
- The 250 Hz range shows -60 dBc THD at 300 mVpp in the swing record, 10 to 13 dB worse than the 1 kHz range, and its cause is not yet known.
- In the drawn core the C2 units surround the branch capacitors from above and from the sides only, so the two groups share a centroid across the array but not from top to bottom.
- With no range-control logic yet, range_sel and clear must be driven as the benches drive them: range_sel changes only inside a clear pulse of at least four clock periods. After clear falls, out_bp rings by 0.6 to 1.1 mV (the fitted free response of the impulse runs), which falls by e^-4 within the 256 clock periods of the ready count in the 1 kHz range and within the 1024 of the 250 Hz range.
