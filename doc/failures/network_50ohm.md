# Network sized straight into 50 ohm

The first network was sized at R = 50 ohm with no match, omega L_feed near 0.9 R and a 1.2 mm switch. The whole circuit gave 9.0 dBm and 57 % at tt and 0.8 V (`signoff sim signoff/pa.toml pa_tran --corner tt --at vdrain=0.8`, schematic), with a turn-on voltage of 27 % of the peak, so `function_typ` held by 0.01 dB and zvs missed.

The cause is the power capability. At 0.8 V a finite-feed class-E stage gives at most 1.365 V^2/R, 12.4 dBm at 50 ohm, and Q 15 inductors, r_on and the switch's turn-off took 3 dB of it.

The network is now sized at 35 ohm with omega L_feed = 0.75 R and a loaded Q of 1.2, with an L match (0.92 pF to vss at rf_out, 1.87 nH of series arm), and the switch is 1.8 mm. The same run then gave 10.3 dBm and 49 % at tt with a turn-on voltage of 3 %. With the later 2.4 mm switch it gives 10.9 dBm and 52 %.
