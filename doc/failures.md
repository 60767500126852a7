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
