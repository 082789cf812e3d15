* Lumped on-die inductor, Q 15 at 1.95 GHz

* Series resistance is 2 pi f L / 15 at the carrier and is kept at DC too,
* so the feed's DC drop is counted.
.subckt ind_q15 p n l=1n
L1 p mid {l}
R1 mid n {2*3.14159265*1.95e9*l/15}
.ends ind_q15
