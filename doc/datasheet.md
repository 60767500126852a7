# RIEVA datasheet

RIEVA is a second-order switched-capacitor band-pass filter for IHP SG13G2, built for the band-select stage of a wearable heart-sound sensor. It runs from 1.08 to 1.32 V at 0 to 70 C, draws 2.8 uA, and is clocked at 40 kHz. One pin selects a centre frequency of 1 kHz or 250 Hz with a Q of 5 and unity centre gain in both ranges. The IP contains the analog filter macro (`rieva`, transistor level), its range-control logic (`rieva_ctrl`, synthesisable SystemVerilog) and a real-number model of the filter (`rieva_model`) for chip-level simulation.

```
 clk ──► clockgen ──► p1 p1d p2 p2d and complements ──► every switch
                 └──► p2_out (out_bp is valid at its falling edge)
 iref ─► bias ──► vbp vbpc vbnc vbn ──► ota_bp in int_bp, ota in int_lp

               ┌──────────── Cd, damping ◄──────────────┐
 vin ── Cin ──►│ int_bp (integrates in p2, holds in p1) ├──► out_bp ── Cc2 ──► int_lp (integrates in p1) ──► out_lp
               │ C2A, range_bank adds 3 x C2A            │                     C2B, range_bank adds 3 x C2B     │
               └──────────── Cc1 ◄────────────────────────────────────────────────────────────────────────────┘

 range_req ──► rieva_ctrl ──► range_sel, clear ──► both integrators and both range banks
 rst_n ──────►            ──► ready ──► system
```

## Operation

The filter is a lossless-discrete-integrator loop of two integrators. int_bp takes the input sample and the damping and loop charges and integrates in p2. int_lp integrates out_bp in p1. The sampled loop is

    V1(n) (1 + kd) = V1(n-1) + kin Vin(n-1/2) - k1 V2(n-1/2)
    V2(n+1/2)      = V2(n-1/2) + k2 V1(n)

with kin = Cin/C2A, kd = Cd/C2A, k1 = Cc1/C2A and k2 = Cc2/C2B. The poles have a radius of 1/sqrt(1 + kd), so Q is set by kd, and the centre gain is Cin/Cd. With a unit capacitor Cu of 350 fF, Cin = Cd = Cu, Cc1 = Cc2 = 5 Cu and C2A = C2B = 31.6 Cu, which puts the ideal poles at 1000.5 Hz with a Q of 5.044. range_sel adds three more copies of C2A and C2B, which divides every coefficient by four and moves the ideal poles to 251.35 Hz with a Q of 5.010. Q and the centre gain do not change with the range.

int_bp drives the larger load (the 0.5 pF pin, Cc2 of int_lp and its 3 pF noise load, which narrows its OTA's noise bandwidth), and it must settle while int_lp, holding out_lp, recovers from the charge that Cc1 draws. Its OTA (`ota_bp`) therefore runs at twice the 0.8 uA of int_lp's OTA, and int_lp carries no noise load, so that its hold recovers quickly. int_lp uses three units for C3 and C4 where int_bp uses two, because the kT/C of int_lp's C4 switches reaches int_bp through Cc1 five times larger than an input sample.

Each integrator uses the finite-gain-insensitive scheme of "Reduction of finite-gain effect in switched-capacitor filters" (Nagaraj, Singhal, Viswanathan and Vlach, Electronics Letters, 1985, Fig. 1 and eqns. 1 and 2). In the offset phase C4 holds the output and C3 samples the OTA's error voltage, and C2 floats. In the integration phase C3 sits in series with the OTA input, so the finite-gain error is multiplied by (1 - z^-1). The same sample removes the OTA offset from the integrated charge. The switches from the summing node to vcm and from C4 to the OTA input open on the early phase, and the branch switches on the delayed phase, so the signal-dependent channel charge of the branch switches stays out of the stored samples.

rieva_ctrl runs from the filter clock. It passes range_req through two flip-flops, and after reset and after every change of the synchronised request it holds clear high for four clock periods, moves range_sel inside that pulse, and raises ready once the loop has settled.

## Pins

| pin | block | direction | description |
|---|---|---|---|
| vdd, vss | rieva | supply | 1.08 to 1.32 V |
| vcm | rieva | input | virtual ground near 0.65 V from a 10 kohm source, decoupled by 5.4 pF inside the IP |
| iref | rieva | input | 100 nA sunk by the IP. Every figure is measured at 100 nA, save the gain check at 2 uA under Q against OTA gain. At 90 nA, int_bp's settling at ss, 1.08 V, 70 C fails the 11 us row. |
| clk | rieva, rieva_ctrl | input | 40 kHz, duty 45 to 55%, full swing with 10 ns edges |
| vin | rieva | input | signal around vcm, 300 mVpp at f0 for 300 mVpp out |
| range_sel | rieva input, rieva_ctrl output | | 0 selects 1 kHz, 1 selects 250 Hz, changed only while clear is high |
| clear | rieva input, rieva_ctrl output | | high empties C2 and the range banks of both integrators |
| out_bp | rieva | output | band-pass output, valid at the falling edge of p2_out, load up to 0.5 pF |
| out_lp | rieva | output | low-pass output, unbuffered, for test, load at most 0.1 pF. With a 1 pF pad, int_bp's settling at ss, 1.08 V, 70 C fails the 11 us row. |
| p2_out | rieva | output | buffered p2 for the sampling clock of the next stage, load up to 0.5 pF |
| rst_n | rieva_ctrl | input | asynchronous reset, active low, released on a rising edge of clk |
| range_req | rieva_ctrl | input | requested range, asynchronous level |
| ready | rieva_ctrl | output | high once out_bp has settled after the last clear |

`rieva_model` has the pins of `rieva`, with vdd, vss, vcm, vin, out_bp and out_lp as real voltages, iref as a real current in amperes, and clk, range_sel, clear and p2_out as logic.

## Timing

### Clock phases

| phase | when | what happens |
|---|---|---|
| p1 | clk high, shortened by the non-overlap | int_bp holds and samples vin; int_lp integrates |
| p2 | clk low, shortened by the non-overlap | int_bp integrates; int_lp holds and samples out_bp |
| p1d, p2d | fall 11 to 27 ns after p1 and p2 | the branch switches open |

vin is sampled at the end of p1, which follows the falling edge of clk. out_bp is valid at the end of p2, which is the falling edge of p2_out and follows the rising edge of clk. A next stage must sample out_bp on the falling edge of p2_out. During p1 out_bp carries the hold-phase error, which is the int_bp OTA offset held on C4.

### Range change, clear and ready

Edges are the rising edges of clk (25 us apart), counted from the first edge that samples the new level of range_req.

| event | when |
|---|---|
| clear rises | third rising edge (the two synchroniser flip-flops and the change detector) |
| range_sel changes | on the falling edge of clk half a period after clear rises |
| clear falls | four periods after it rose (100 us) |
| ready falls | with clear |
| ready rises | 256 periods (6.4 ms) after clear falls in the 1 kHz range, 1024 periods (25.6 ms) in the 250 Hz range |
| a new change during clear | restarts the four periods, and range_sel follows the newest request |
| rst_n falls | clear high, ready low and range_sel low at once |
| rst_n rises | clear falls at the sixth rising edge, or a second clear follows if range_req is high |

The sequence has been run with the whole filter on transistors and rieva_ctrl from its RTL through d_cosim (range_change_cosim, fresh-clone CI run of commit 2a73246). At every corner clear lasted 4.00 periods and range_sel moved 3.30 periods after the request. At the end of the last p2 under clear, after a 150 mV tone at 1 kHz on vin, out_bp stood -0.164 to -0.202 mV and out_lp -0.395 to -1.095 mV from vcm, where a clear that empties nothing would leave 22 to 24 mV. The 250 Hz response that followed, fitted over 100 cycles, had an f0 error of +0.716 to +0.742% and a Q of 13.960 to 13.977 dB. A pulse on range_req that no rising edge samples is ignored. A pulse that one edge samples gives two changes, so range_sel returns to the level of range_req within one extended clear. After clear falls, out_bp rings by 0.6 to 1.1 mV (the fitted free response of the impulse runs), which falls by e^-4 within the ready count in both ranges.

## Characteristics

The figures are from the fresh-clone CI run of commit 2a73246 (`signoff run signoff/rieva.toml` within `make test`) at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives), in both ranges where the range matters, and from the crossings record (`make crossings` on commit 74e2eae, whose settling rows were rerun after the start-up stall that the commit mends, `doc/crossings.md`). The view column says where each figure comes from:

- E: the whole filter on transistors, int_bp from its extracted layout and every other block from its schematic with junction areas and estimated wire loads.
- S: one block from its schematic.
- M: the real-number model, with its parameters from block simulations and the netlist under test at the same corner.
- D: the whole filter as in E, with rieva_ctrl from its RTL in Icarus Verilog through ngspice's d_cosim.
- L: rieva_ctrl in Icarus Verilog.
- F: rieva_ctrl routed by the stock OpenROAD flow and timed at the slow and fast Liberty corners.

The over column says what min and max cover: C for the three CI corners, C+X for the corners and the seven crossings of the crossings record, and S for mismatch samples.

| parameter | min | typ (tt) | max | unit | view | over | notes |
|---|---|---|---|---|---|---|---|
| centre frequency, range_sel 0 | 999.27 | 999.72 | 999.90 | Hz | E | C | pole fit to 200 samples of the impulse response |
| centre frequency, range_sel 1 | 251.84 | 251.86 | 251.86 | Hz | E | C | f0 error +0.744% at most |
| Q | 4.991 | 5.046 (1 kHz), 4.996 (250 Hz) | 5.055 | | E | C | 13.964 to 14.074 dB |
| centre gain | -0.014 | +0.024 (1 kHz), -0.002 (250 Hz) | +0.032 | dB | E | C | peak of the fitted transfer function |
| f0 error after a range change to 250 Hz | +0.716 | +0.735 | +0.742 | % | D | C | range_change_cosim, 100 cycles fitted |
| Q after a range change to 250 Hz | 13.960 | 13.969 | 13.977 | dB | D | C | range_change_cosim, 100 cycles fitted |
| out_bp minus vcm at the end of clear | -0.202 | -0.164 | -0.164 | mV | D | C | after a 150 mV tone at 1 kHz |
| out_lp minus vcm at the end of clear | -1.095 | -1.095 | -0.395 | mV | D | C | same instant |
| supply current, iref included | 2.78 | 2.82 | 2.89 | uA | E | C+X | clocked at 40 kHz; the specification holds the typical figure |
| input-referred noise, 20 Hz to 2 kHz, range_sel 0 | 151.9 | 167.0 | 191.4 | uVrms | E | C+X | estimate, see below; 190.2 at fast |
| input-referred noise, 20 Hz to 2 kHz, range_sel 1 | 87.5 | 95.6 | 109.0 | uVrms | E | C+X | estimate |
| output offset at the end of p2 | 0.453 | 0.486 (mean) | 0.514 | mV | E | S | 30 mismatch samples at tt, fitted to 20 cycles, sigma 0.016 mV, mean plus 3 sigma 0.535 mV |
| hold-phase error on out_bp during p1, mean plus and minus 3 sigma | -11.5 | -0.97 (mean) | +9.5 | mV | E | S | same 30 samples, sigma 3.5 mV, largest sample -8.5 mV |
| integrator settling to 0.1% | 6.43 | 8.19 (1 kHz), 8.21 (250 Hz) | 10.19 | us | E | C+X | 150 mV steps on every input branch, Cc1 driven by a held int_lp; 10.19 us at ss, 1.08 V, 70 C |
| OTA DC gain, output at vcm | 57.9 | 71.6 (ota), 70.5 (ota_bp) | 73.3 | dB | S | C+X | worse of the two amplifiers at min |
| OTA DC gain, output 0.50 to 0.80 V | 53.6 | 70.2 (ota), 69.3 (ota_bp) | 72.8 | dB | S | C+X | 53.6 dB at ss, 1.08 V, 70 C |
| vds minus vdsat at 0.80 V, folding source and PMOS cascode | -12.6 | +4.6 | | mV | S | C+X | worst device of both amplifiers |
| OTA phase margin, worst feedback configuration | 82.3 | 84.7 | | deg | S | C+X | both OTAs, both phases |
| switch on-resistance, 0.45 to 0.85 V | | 7.2 | 35.7 | kohm | S | C+X | |
| clock non-overlap | 10.19 | 16.74 | | ns | S | C+X | clk duty 45 to 55%; 10.19 ns at ff, 1.32 V, 0 C |
| Q of the model minus Q of the transistors | +0.009 | +0.021 (1 kHz), +0.009 (250 Hz) | +0.025 | dB | M, E | C | both from the pole fit to 40 cycles (1 kHz) or 120 cycles (250 Hz) of their own impulse runs |
| THD at 300 mVpp and f0, model | -111.1 | -108.5 (1 kHz), -111.1 (250 Hz) | -86.8 | dBc | M | C | the model without the switch charge, as CI runs it, see below; -86.8 dBc at fast, 1 kHz |
| THD at 300 mVpp and f0, transistors | -86.8 | -86.4 (1 kHz), -86.8 (250 Hz) | -82.2 | dBc | E | tt and ss, 1.08 V, 70 C | `make swing`, int_bp from its schematic, see below |
| rieva_ctrl bench failures | | 0 of 9634 checks | | | L | | |
| rieva_ctrl outputs unknown after reset | | 0 | | | L | | |
| rieva_ctrl setup slack, slow and fast | 7498.9 | | | ns | F | | 5% derate, 40 kHz clock |
| rieva_ctrl hold slack, slow and fast | 0.098 | | | ns | F | | 5% derate, 0.1 ns clock uncertainty |
| rieva_ctrl routing, antenna and DRC violations | | 0 | | | F | | after fill, every marker of the flow's DRC deck counted |
| rieva_ctrl size | | 101 cells, 1818 um2 | | | F | | |

The offset is measured at the end of p2, where C3 has removed the OTA offset. During p1 out_bp is held by C4 and carries the offset of int_bp's OTA, with a mean plus and minus 3 sigma of -11.5 to +9.5 mV over the 30 samples. A next stage must therefore sample out_bp on the falling edge of p2_out.

### Settling

Each integrator is stepped in a stretched integration phase of 62.5 us, once up and once down, with every input branch moved by 150 mV (the peak of a 300 mVpp swing) so that their charges add. int_bp's Cc1 branch is driven, as in the filter, by an int_lp that holds 150 mV on out_lp with its C4, range bank and pin load. The bench presets that int_lp's C2 in the period before the step through a switch that opens before the measurement, and the measurement refuses a record whose held level is more than 5 mV off or whose int_bp step is more than 10% from what the netlist's capacitors make (27.6 mV at 1 kHz and 7.09 mV at 250 Hz). When Cc1 connects, out_lp dips by 78.5 to 86.3 mV and recovers to within 0.15 mV in 5.96 to 8.15 us, and int_bp settles to 0.1% of its step in at most 10.19 us, at ss, 1.08 V, 70 C (fresh-clone CI run of commit 2a73246, at the three corners and at ss, 1.08 V, 70 C). That meets the 11 us of the row but not the 9.9 us that a 10% margin would leave. int_lp settles in at most 5.07 us.

### Q against OTA gain

The first curve shows what the finite-gain-insensitive integrators buy. It is drawn from the model at tt with the capacitors of the netlist under test and a flat OTA gain swept from 20 to 80 dB, for these integrators and for plain ones that keep C2 in feedback (`make model_plots`, commit e73f517 with documentation changes not yet committed).

![Q against OTA gain](plots/q_vs_ota_gain.png)

| integrators | range | least OTA gain for Q within 0.2 dB |
|---|---|---|
| finite-gain-insensitive | 1 kHz | 38 dB |
| plain | 1 kHz | 55 dB |
| finite-gain-insensitive | 250 Hz | 27 dB |
| plain | 250 Hz | 55 dB |

The reference reports the same kind of saving for its VLT biquad with a clock 800 times f0 and a Q of 5 (discussion of its Fig. 3): the conventional circuit needs an op-amp gain of at least 5000 (74 dB) to keep the Q error within 0.2 dB, the modified circuit only 100 (40 dB). RIEVA's clock is 40 and 160 times f0, and the saving is 17 dB at 1 kHz and 28 dB at 250 Hz. Below about 35 dB the insensitive integrators raise Q in the 1 kHz range (+0.5 dB at 20 to 30 dB), and the plain ones lower it. Both OTAs of RIEVA keep at least 57.0 dB over the whole swing at the three corners (53.6 dB at the worst crossing), where the curves are flat. The curve and the transistor point below were made on the circuit before commit 31fa10a, in which ota_bp ran at one and a half times the current of ota and int_lp carried a noise load.

One point was checked on transistors (`make gain_check`, commit 443a57f, tt, 1 kHz). A bench-only change of the bias, iref raised from 100 nA to 2 uA, lowers the OTA gain at vcm to 37.1 dB (ota_bp) and 37.5 dB (ota), with 21 to 24 mV of offset and a gain that falls to 16 dB at the ends of the swing. The whole filter on transistors then gives a Q of 14.896 dB, 0.82 dB above its nominal 14.072 dB, and the model with the gain tables simulated at the same bias gives 14.841 dB, 0.055 dB below the transistors. The two black marks on the curve show this point. They lie above the flat-gain curve because the gain falls steeply away from vcm and the held output sits 24 mV from the integration-phase output.

### Noise

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. `tools/noise_estimate.py` counts the kT/C charge left by every switch that opens, with the capacitances read from the netlist under test (int_bp extracted), and folds each OTA's `.noise` spectrum at the 40 kHz clock. Every source is taken through the filter's transfer to out_bp at the end of p2 and referred to the input. The estimate leaves out the OTA's response while a switch opens, which puts it about 1 to 1.6 uVrms low at the fast corner. The largest terms at the fast corner in the 1 kHz range, the worst CI case (fresh-clone CI run of commit 2a73246, the same figures as in the earlier runs), are:

| source | uVrms |
|---|---|
| int_lp OTA, integration phase | 82.3 |
| int_bp C4 switch to inm | 68.6 |
| int_bp OTA, hold phase | 68.5 |
| int_bp OTA, integration phase | 64.0 |
| int_lp OTA, hold phase | 57.8 |
| int_lp C4 switch to inm | 56.1 |
| int_bp C2 switch to sum | 51.7 |
| int_lp OTA, slow (1/f) part | 50.7 |
| int_bp summing-node reset | 39.5 |
| int_lp C2 switch to sum | 36.8 |
| int_lp summing-node reset | 29.8 |
| int_lp C4 switch to vcm | 18.6 |
| total | 190.2 |

int_lp's OTA terms are the largest, because int_lp carries no noise load and its amplifier samples its noise over a wider band. The load was taken off so that int_lp's hold recovers in time for int_bp's settling (see the failure notes).

### Crossings

Each block's shortest bench was also run at the crossings of the operating range (`make crossings` on commit 74e2eae, its settling rows rerun after a start-up stall, int_bp extracted, table in `doc/crossings.md`): ss at 1.08 V and 70 C, ff at 1.08 V and 70 C, ff at 1.32 V and 0 C, ss at 1.32 V and 0 C, and the passives against the transistors (ff with worst-case passives, ss with best-case passives). Every row was met. The worst figures were a settling time of 10.19 us and an OTA gain over the swing of 53.6 dB, both at ss, 1.08 V, 70 C, a noise estimate of 191.4 uVrms at ff, 1.08 V, 70 C, a supply current of 2.89 uA at ff, 1.32 V, 70 C with worst-case passives, and a clock non-overlap of 10.19 ns at ff, 1.32 V, 0 C.

### Distortion

The whole filter was run on transistors with a sine at f0 (`make swing` on the circuit of commit 31fa10a, int_bp from its schematic). The bench clock covers the whole run. out_bp is sampled at the end of p2, and the harmonics are fitted by least squares over the last half of the run, in whole periods, together with the decaying pole pair of the start-up. The runs last 16 ms at 1 kHz and 48 ms at 250 Hz (10 and 7.5 time constants of Q/(pi f0)). The model rows come from model_thd at tt (int_bp's capacitors from its extracted layout, working tree of commit 31fa10a) and from the model at its parameters of that run.

| view | corner | range | out_bp (mVpp) | THD (dBc) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|---|---|
| transistors | tt | 1 kHz | 150.5 | -91.7 | -91.7 | -117.9 |
| transistors | tt | 1 kHz | 301.0 | -86.4 | -86.5 | -109.9 |
| transistors | tt | 1 kHz | 602.1 | -83.0 | -83.4 | -104.0 |
| transistors | tt | 250 Hz | 299.6 | -86.8 | -86.8 | -111.7 |
| transistors | ss, 1.08 V, 70 C | 1 kHz | 301.1 | -82.5 | -83.3 | -98.2 |
| transistors | ss, 1.08 V, 70 C | 250 Hz | 299.5 | -82.2 | -82.3 | -102.6 |
| model | tt | 1 kHz | 150 | -116.8 | | |
| model | tt | 1 kHz | 300 | -108.5 | | |
| model | tt | 1 kHz | 600 | -98.3 | | |
| model | tt | 250 Hz | 300 | -111.1 | | |
| model with the switch charge | tt | 1 kHz | 300 | -93.2 | -93.2 | -119.8 |
| model with the switch charge | tt | 250 Hz | 300 | -92.0 | -92.0 | -124.3 |

Both ranges give the same distortion, and the second harmonic dominates. It grows by about 5 dB from 150 to 300 mVpp and by about 3 dB from 300 to 600 mVpp. The model reads 22 to 25 dB lower at 300 mVpp and below, because its only nonlinearity is the OTA gain against the output level. With every switch of a copy of the swing deck replaced by an ideal 10 kohm switch, the transistors read -108.7 dBc (tt, 1 kHz, 300 mVpp, 10 ms), the model's level. Replacing one group of switches at a time points to the channel charge of int_lp's summing-node reset switch. When it opens at the end of p2, part of its charge reaches int_lp's summing node through Cc2 and the on-resistance of the switch that samples out_bp, and that resistance depends on out_bp. With only int_lp's reset switch left real, the deck read -88.6 dBc, and with the out_bp sampling switch of int_lp ideal and everything else real, -102.6 dBc. The switch from C2 to sum adds a smaller part (-98.1 dBc alone). The cap_cmim model has no voltage coefficient, and neither the junction capacitance, the range bank, the clock rate nor the OTA changed the figure. The model carries this charge as a table of charge against out_bp level (LP_CHARGE_TABLE), taken from a block simulation of int_lp driven by int_bp while out_bp is stepped through seven levels from -150 to +150 mV about vcm (`make model_charge`), and then reads -93.2 dBc (1 kHz) and -92.0 dBc (250 Hz) at tt, 300 mVpp, 6.8 and 5.2 dB below the transistors (`make model_charge` on commit 2a73246). The rest of the gap is likely the Cc1 plate, which the block simulation drives from a source while in the filter it meets out_lp in p2. The block simulation costs about 100 CPU s a run, so CI runs the model with the table at zero, and the specification's stretch row, which is judged on the model, is met by a figure about 22 dB better than the transistors. Both meet the -55 dBc of the row. The model's THD against amplitude in both ranges (`make model_plots`, commit e73f517, circuit before the changes of commit 31fa10a):

![THD of the model against amplitude](plots/model_thd.png)

## Real-number model

`model/rieva_model.sv` models each integrator by charge conservation on its summing node and on the OTA's inverting input in each phase, which gives eqns. 1 and 2 of the reference for small signals. The OTA is a static characteristic, its input voltage being the offset minus the integral of 1/A(out) from vcm, where A(out) is read from a table of gain against output level. C2 and the range bank float in the hold phase, C4 holds the output, and clear empties C2 and the bank. out_bp and out_lp change at the clock edges, so out_bp is its settled value during p2 and its held value (with the offset) during p1.

| parameter | meaning | source in CI |
|---|---|---|
| CIN, CD, CC1, C2A, BANK_A, C3A, C4A | capacitors of int_bp | the netlist under test (int_bp extracted) |
| CC2, C2B, BANK_B, C3B, C4B | capacitors of int_lp | the schematic |
| CP_SUM_A, CP_INM_A, CP_SUM_B, CP_INM_B | everything else on the summing node and on inm, with the OTA input capacitance | the netlist and an ac run of each OTA |
| BP_GAIN_TABLE, LP_GAIN_TABLE | gain in dB against output level minus vcm, 17 levels from 0.45 to 0.85 V | the ota_dc servo circuit of each OTA |
| BP_OFFSET, LP_OFFSET | input offset at vcm | the same circuit |
| LP_CHARGE_TABLE | charge that int_lp takes in each integration besides Cc2 times out_bp, in fC, against out_bp minus vcm | the block simulation of `tools/lp_switch_charge.py` in `make model_charge`; zero in CI |
| FINITE_GAIN_INSENSITIVE | 0 for plain integrators, for comparison only | |

The model bench (`tools/model_bench.py`) simulates these blocks at the corner of the run, runs the model in Icarus and the whole filter on transistors with the same impulse, and fits both with the project's pole fit, over 40 cycles at 1 kHz (2 us steps) and 120 cycles at 250 Hz (0.1 us steps). The defaults in the model file are nominal values for use without CI. A chip-level simulation should take the parameters of a model bench run at its corner (the run folder holds them as `model/model_params.svh`).

## Range-control logic

| register | bits | reset | clocked on |
|---|---|---|---|
| reset synchroniser | 2 | 0 | rising edge, asynchronous clear from rst_n |
| request synchroniser and last request | 3 | 0 | rising edge |
| clear, clear counter and target range | 4 | clear 1, counter 3, target 0 | rising edge |
| range_sel | 1 | 0 | falling edge, loaded while clear is high |
| ready and settle counter | 11 | 0 | rising edge |

range_sel is loaded on the falling edge so that it changes half a period after clear rises and never at the edge where clear falls. The flow script (`tools/ctrl_flow.py`) takes the logic through the stock OpenROAD flow for SG13G2, fills the block with the kit's filler scripts, runs the flow's DRC deck on the filled layout, and times the routed design with one Liberty corner at a time. rst_n and range_req are false paths into their first synchroniser stages.

## Drawn core

int_bp is drawn by `layout/int_bp.tcl` from the kit's device generators and measures 192.7 x 172.0 um. Its unit capacitors form one array of 9 x 5 identical 350 fF units inside a ring of dummy units, with the branch capacitors in the row next to the switches and C3 and C4 side by side. The fraction unit of C2 sits near the centre. The input pair is interleaved with dummies at both ends, the folding sources are interleaved, and the PMOS cascodes sit in a well of their own beside the NMOS cascodes. The two 1.5 pF noise-load capacitors sit beside the switches. The extraction adds 697.5 fF of wiring in all, of which 81.6 fF is on sum, 42.4 fF on inm, 238.7 fF on out and 128.0 fF on c2l (summed from the extracted netlist of a `signoff run signoff/int_bp.toml` on the working tree of commit 25e0d77).

![drawn int_bp](plots/int_bp_layout.png)

The core passes the kit's KLayout DRC with zero errors and matches its schematic in LVS. The project's own script measures LU.b (worst distance from N+ to a substrate tie 2.455 um against 20 um) and the wide-metal spacing rules, with zero violations (fresh-clone CI run of commit 2a73246).

## Impulse response and transfer function

The plots show out_bp sampled at the end of p2 after a single 150 mV input sample with the fitted pole pair, and the magnitude of the fitted transfer function. They are written by `make filter` from the whole filter at tt with int_bp extracted, here from a fresh clone of commit 2a73246 with an empty HOME.

![impulse response and transfer, 1 kHz range, tt](plots/impulse_1khz_tt.png)

![impulse response and transfer, 250 Hz range, tt](plots/impulse_250hz_tt.png)

## Limitations

- Only int_bp is drawn. The clock generator, bias, int_lp and the range banks are simulated from their schematics with estimated wire loads, and rieva_ctrl is routed as a separate block.
- The input-referred noise is an estimate from kT/C and OTA .noise folded at the clock rate, because ngspice has no periodic noise analysis.
- out_bp is valid only at the end of p2. During p1 it carries the OTA offset of int_bp, up to about 10 mV.
- The settling steps starve the PMOS cascodes of both OTAs for a short time (down to 0.01 nA at the slow corner). The settling rows are met with that recovery included.
- As CI runs it, the real-number model leaves out the signal-dependent channel charge of int_lp's summing-node reset switch, so its THD is about 22 dB better than the transistors at 300 mVpp (-108.5 against -86.4 dBc, tt, 1 kHz). With the charge from its block simulation (`make model_charge`) it is 6.8 dB (1 kHz) and 5.2 dB (250 Hz) below the transistors at tt.
- In the drawn core the C2 units surround the branch capacitors from above and from the sides only, so the two groups share a centroid across the array but not from top to bottom.
- The hold slack of rieva_ctrl at the fast corner is small (about 0.1 ns beyond the 0.1 ns clock uncertainty), because the block has no clock skew to absorb and the flow repairs hold only to its margin.
