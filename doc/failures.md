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

## Transient runs stall at clock edges (open)
Whole-filter runs stop with "timestep too small" at a rising clk edge, with the clock generator's input node named as the trouble, at times from 0.18 to 4.9 ms. The failing time of a given run does not move with the integration method (gear or trap), so the circuit's state sets it rather than the step control. In the first full run 5 of 30 offset samples stopped, two of them already in the transient operating point that ngspice falls back to, because the floating capacitor plates leave the DC operating point undefined. A gmin of 1e-10 or a 1 Gohm shunt on every node made those runs pass but moved the output by 40 mV and more, since the plates are high-impedance nodes, so neither was kept. Starting from empty capacitors (uic) with the time step capped at 0.1 us completed those five samples and all six impulse runs, but after the 2 pF noise load was added another 3 of 30 offset samples stopped (fresh-clone CI run of commit 1fbd6ef). Tighter chgtol, trap, and gmin of 3e-12 or 1e-11 did not help. The cause is not found yet, and the offset row stays on the pending list.

## Centre gain of the 250 Hz range read 5.5 dB high
The first pole fit took the samples after the pulse as one mode plus DC. After clear the loop still rings with a few tenths of a millivolt, and in the 250 Hz range, where 200 cycles are only 1.25 periods of f0, that ringing carried 0.3 mV against a 1.2 mV response and the fit read a centre gain of +5.5 dB (impulse, tt and fast). The fit now takes five cycles before the pulse and solves for the free response and the impulse response with one common pole pair. The same runs then read -0.01 and +0.03 dB.

## Settling seemed never to reach 0.1%
In a stretched integration phase the integrator output drifted by about 6 uV/us in both ranges (settling, tt), more than 0.1% of the 28 mV step over 50 us, so the first measurement found the output outside its band almost to the end of the phase. The drift is leakage into the OTA input node, which moves the virtual ground and is refreshed every p1. The final value is now the straight line fitted to the last 25 us of the phase, and the drift is printed beside the settling time.

## Noise above 200 uVrms in the 1 kHz range
The first noise estimate was 201.8 uVrms at tt and 228.2 uVrms at fast in the 1 kHz range (noise_estimate). The largest term was the int_bp OTA noise that C3 samples at the end of p1: in the hold phase the OTA sees only C4 feedback and the 0.5 pF pin load, so its noise bandwidth is wide, and the sample enters the integrated charge about seven times larger than an input sample. A 2 pF MIM load on out_bp inside int_bp narrows that bandwidth. The estimate fell to 186.5 uVrms at fast, while the worst settling time rose to 9.10 us (slow) and the worst phase margin is 82.8 degrees (fresh-clone CI run of commit 1fbd6ef, every corner and range).
