* Gate coupling and DC restorer

.subckt pa_gate in gate en vdd pgnd
* coupling
Xcc1 gate in cap_cmim w=70u l=70u
Xcc2 gate in cap_cmim w=70u l=70u
Xcc3 gate in cap_cmim w=70u l=70u
Xcc4 gate in cap_cmim w=70u l=70u

* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
XMenn en_b en pgnd pgnd sg13_lv_nmos w=1u l=0.13u

* clamp reference from a replica
XMrefen top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u
Xrtop top ref pgnd rppd w=0.5u l=8.4u
XMrep ref ref low pgnd sg13_lv_nmos w=8u l=0.13u ng=2
Xra top low pgnd rhigh w=2u l=8u
Xrb low pgnd pgnd rhigh w=2u l=1.2u
XMrefoff ref en_b pgnd pgnd sg13_lv_nmos w=1u l=0.13u
Xcref ref pgnd cap_cmim w=45u l=45u

* clamp and weak pull-down
XMclamp vdd ref gate pgnd sg13_lv_nmos w=160u l=0.13u ng=32
Xpd gate pgnd pgnd rhigh w=0.5u l=1.4u

* pull-down while disabled
XMoff gate en_b pgnd pgnd sg13_hv_nmos w=20u l=0.45u ng=4

* estimated wire load
Xwire gate pgnd cparasitic c=150f
.ends pa_gate
