# RIEVA datasheet

RIEVA is a second-order switched-capacitor band-pass filter for IHP SG13G2, built for the band-select stage of a wearable heart-sound sensor. It runs from 1.08 to 1.32 V at 0 to 70 C, draws about 2 uA, and is clocked at 40 kHz. One pin selects a centre frequency of 1 kHz or 250 Hz with a Q of 5 and unity centre gain in both ranges.

## Operation

The filter is a lossless-discrete-integrator loop of two integrators. int_bp takes the input sample and the damping and loop charges and integrates in p2. int_lp integrates out_bp in p1. The sampled loop is

    V1(n) (1 + kd) = V1(n-1) + kin Vin(n-1/2) - k1 V2(n-1/2)
    V2(n+1/2)      = V2(n-1/2) + k2 V1(n)

with kin = Cin/C2A, kd = Cd/C2A, k1 = Cc1/C2A and k2 = Cc2/C2B. The poles have a radius of 1/sqrt(1 + kd), so Q is set by kd, and the centre gain is Cin/Cd. With a unit capacitor Cu of 350 fF, Cin = Cd = Cu, Cc1 = Cc2 = 5 Cu and C2A = C2B = 31.6 Cu, which puts the ideal poles at 1000.5 Hz with a Q of 5.044. range_sel adds three more copies of C2A and C2B, which divides every coefficient by four and moves the ideal poles to 251.35 Hz with a Q of 5.010. Q and the centre gain do not change with the range.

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

Figures are from the schematic, from the fresh-clone CI run of commit 1fbd6ef (`signoff run signoff/rieva.toml`) at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C), in both ranges where the range matters.

| parameter | min | typ (tt) | max | unit | notes |
|---|---|---|---|---|---|
| centre frequency, range_sel 0 | 1000.13 | 1000.39 | 1000.51 | Hz | pole fit to 200 samples of the impulse response |
| centre frequency, range_sel 1 | 251.31 | 251.41 | 251.41 | Hz | f0 error at most +0.57% |
| Q | 4.992 | 5.045 (1 kHz), 4.996 (250 Hz) | 5.045 | | 13.966 to 14.058 dB |
| centre gain | -0.029 | +0.037 | +0.037 | dB | peak of the fitted transfer function |
| supply current, iref included | | 1.98 | | uA | tt, clocked at 40 kHz |
| input-referred noise, 20 Hz to 2 kHz, range_sel 0 | | | 186.5 | uVrms | estimate from kT/C and OTA .noise folded at 40 kHz |
| input-referred noise, 20 Hz to 2 kHz, range_sel 1 | 89 | | | uVrms | estimate as above |
| output offset at the end of p2 | 0.56 | 0.61 | 0.67 | mV | 27 of 30 mismatch samples at tt, sigma 0.019 mV |
| hold-phase error on out_bp during p1 | -8.1 | -0.24 | 7.1 | mV | same 27 samples, sigma 4.0 mV |
| integrator settling to 0.1% | | | 9.10 | us | 150 mV steps on every input branch |
| OTA DC gain | 68.3 | 72.4 | | dB | output at vcm |
| OTA DC gain, output 0.50 to 0.80 V | 63.5 | 71.0 | | dB | |
| OTA phase margin, worst feedback configuration | 82.8 | | | deg | |
| switch on-resistance, 0.45 to 0.85 V | | | 35.7 | kohm | |
| clock non-overlap | 11.9 | | | ns | |

The min and max columns hold the extremes over the three corners. The noise figures are estimates, because ngspice has no periodic noise analysis. Three of the 30 offset samples stopped in ngspice and gave no figure, so the offset row is not yet signed off.

## Impulse response

The plots show out_bp sampled at the end of p2 after a single 150 mV input sample, with the fitted pole pair. They are written by `make filter` from the whole filter on transistors at tt.

![impulse response, 1 kHz range, tt](plots/impulse_1khz_tt.png)

![impulse response, 250 Hz range, tt](plots/impulse_250hz_tt.png)

## Limitations

- Every figure is from the schematic with estimated wire loads. No block is drawn yet, so none comes from an extracted layout.
- The input-referred noise is an estimate from kT/C and OTA .noise folded at the clock rate, because ngspice has no periodic noise analysis.
- Three of the 30 mismatch samples of the offset bench stop in ngspice at a clock edge, so the offset row is open although every completed sample is far inside its limit.
- Output swing is checked through the OTA gain from 0.50 to 0.80 V. No transistor run of the whole filter at 300 mVpp has been made yet.
- With no range-control logic yet, range_sel and clear must be driven as the benches drive them: range_sel changes only inside a clear pulse of at least four clock periods.
