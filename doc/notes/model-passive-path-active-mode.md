# Model: the passive path conducting in active mode

With the parameters extracted at tt, the model's efficiency at 3.8 V, 14 MHz and 20 mA read 69.0 % against the
transistors' 84.96 % (`signoff sim signoff/maprex.toml model --corner tt`, 15.9 points apart). Its loss lines put
11.4 mW in the high side's diodes and 7.4 mW in the low side, with 16 % reverse charge.

Cause: the model let an off switch conduct by the passive path's law in active mode too, and used the same law
for the low side's substrate diode. The extracted passive path is the drain-well junction, the well selector and
the well's tie in series, fitted over 8-64 mA (is 2.7 mA, n 15.4). With so soft a knee it carries milliamperes at a
few hundred millivolts, so it conducted on every ring of the AC nodes, both above VOUT and below ground. In active
mode the transistors' wells follow max(AC, VOUT) and the tie is off, so no such path exists there.

Fix: the passive path conducts only while act is low, and the substrate path below ground has its own law,
fitted on the bridge deck from the current drawn out of AC1 below ground (sub_is 4.4 uA, sub_n 3.2 at tt). The
same run then read 85.98 % against 84.96 % (1.02 points) and a cold start of 10.7 us.
