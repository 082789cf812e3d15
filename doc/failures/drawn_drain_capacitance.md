# Drain capacitance of the drawn switch

The drawn switch carries 411 fF of wiring from drain to pgnd and 157 fF from drain to gate, against the 40 fF wire load that the schematic held (`signoff extract signoff/pa_switch.toml`). Most of it is the sidewall and fringe of the generator's Metal1 strips. With the 22 x 22 um shunt MIM kept, the class-E network was detuned: `signoff sim signoff/pa.toml pa_tran --corner fast_cold --at vdrain=0.8,0.9` with the drawn blocks (fingers merged) gave a turn-on voltage of 21.6 % at 0.8 V against the 20 % of the zvs row, and 19.2 % at tt. The output power fell by about 0.35 dB.

## Cause

The shunt capacitance of a class-E stage is set by the load network, and the drawing added about a third of the MIM's share to it. The first drawing, with Metal2 along every strip, even added 784 fF.

## Fix

Metal2 and Via1 now cover only the half of each strip under its own bar, which halved the drain's wiring capacitance, and the shunt MIM went from 22 x 22 um to 16 x 16 um (about 0.39 pF), in both `circuits/pa_switch.spice` and `layout/pa_switch.tcl`. With it, the worst turn-on voltage is 9.5 % (fast_cold, 0.8 V), the output power at 0.8 V 10.76 dBm at tt and 9.67 dBm at slow_hot, and the drain peak 3.16 V at ff_wcs_cold (extracted layout, `signoff sim` at commit c6cfcce; `doc/layout_pa_switch.md` has the table).

The schematic now lacks the drawn wiring, so its own figures with the 16 um MIM are optimistic for zvs in the other direction. Every row is judged on the extracted netlist.
