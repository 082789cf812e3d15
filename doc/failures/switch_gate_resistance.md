# Switch turned off 60 ps late

The first switch was one sg13_hv_nmos instance of 1.2 mm (ng = 120). In a scratch ngspice run of the switch and the load network at tt, with an ideal 0.3 to 1.4 V gate pulse, it reached only 7.9 dBm and 45 % at 0.8 V, against 9.7 dBm and 59 % for an ideal 3 ohm switch with the same network, and the drain never came back to zero before turn-on.

The cause is the kit's gate resistance. The hv model adds a fixed `rgo` of 35 ohm to every instance, whatever its finger count, so a single 1.2 mm device has a gate time constant near 100 ps. In a turn-off test with a 40 ps gate edge the drain current fell to 10 % 60 ps after the gate had settled, and the switch burnt 3.4 mW while its drain rose.

The switch is now eighteen instances of 100 um (ng = 10), each with its own gate resistance. The drain current then falls with the gate edge (142 ps against 200 ps in the same test). Note that an extraction that merges the parallel devices into one would bring the slow gate back, so the extracted netlist must keep them apart.
