# Output power short at slow_hot

With a 1.8 mm switch the whole circuit gave 10.4 dBm at tt but 8.62 dBm at slow_hot and 0.8 V (`signoff run`, schematic), below the 9 dBm of `pout`. At slow_hot the switch's r_on rises by 40 %, the gate's high level falls to 1.36 V with vdd at 1.14 V, and the MIM capacitors are 10 % larger, so the turn-on voltage grew to 10 % of the peak.

Three changes were tried at slow_hot on copies of the circuit, each with `signoff sim signoff/pa.toml pa_tran --corner slow_hot --at vdrain=0.8` on the schematic. Splitting the last driver into two devices a side changed nothing (8.61 dBm). A 2.4 mm switch, with the coupling capacitor, the last driver and the second driver stage scaled by 4/3 and the MIM share cut to 0.73 pF, gave 9.24 dBm at 43 %. Less shunt MIM and a shorter series inductor on top of that gave 9.15 dBm with a 17 % turn-on voltage, and a larger match capacitor gave 9.20 dBm at 40 %.

The 2.4 mm switch is kept. It costs about 5 mW of vdd power at tt, and the total supply power at 0.9 V stays under the 60 mW limit.
