* Cascoded class-E switch of the high-power mode

* Two stacked hv NMOS. The lower one is driven through pa_gate_hp; the upper
* one's gate is held near the cascode bias by a capacitor to pgnd, so it
* follows a share of the drain swing and splits the drain's peak between
* the two devices.
* The upper device sits in an isolated p-well with its body on its source,
* so it carries no body effect and the middle node follows the drain. The
* lower device then takes the larger share of the drain's peak.
.subckt pa_switch_casc gate drain bias pgnd
* lower device
* Forty devices of 100 um, each with the kit's own gate resistance, as in
* pa_switch.
XML1 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10   ; 4.0 mm, r_on 0.91 ohm at tt with the 1.37 V gate high level
XML2 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML3 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML4 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML5 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML6 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML7 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML8 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML9 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML10 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML11 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML12 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML13 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML14 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML15 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML16 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML17 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML18 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML19 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML20 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML21 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML22 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML23 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML24 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML25 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML26 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML27 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML28 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML29 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML30 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML31 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML32 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML33 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML34 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML35 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML36 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML37 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML38 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML39 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10
XML40 mid gate pgnd pgnd sg13_hv_nmos w=100u l=0.45u ng=10

* upper device
XMU1 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10   ; 4.0 mm, gate about 1.5 V above its source while the stack conducts
XMU2 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU3 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU4 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU5 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU6 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU7 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU8 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU9 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU10 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU11 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU12 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU13 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU14 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU15 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU16 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU17 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU18 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU19 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU20 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU21 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU22 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU23 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU24 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU25 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU26 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU27 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU28 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU29 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU30 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU31 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU32 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU33 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU34 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU35 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU36 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU37 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU38 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU39 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XMU40 drain g2 mid mid sg13_hv_nmos w=100u l=0.45u ng=10
Xiso mid drain pgnd isolbox w=70u l=70u   ; deep n-well on the drain, area estimated until the block is drawn

* upper gate
Xrg bias g2 pgnd rppd w=1u l=4u         ; 1 kohm, with Xcg2 about 15 ns, so the upper gate follows the bias within the start-up
Xcg2 g2 pgnd cap_cmim w=100u l=100u     ; 15 pF, keeps the middle node near 2.9 V at the drain's peak at fast_cold, 1.6 V
.ends pa_switch_casc
