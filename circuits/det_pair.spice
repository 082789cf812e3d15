* Detector rectifier pair

.subckt det_pair a ha b hb vss
* rectifier and unexcited replica
XMa a a ha vss sg13_lv_nmos w=64u l=0.4u ng=8   ; short channel follows the 1.95 GHz peaks, 25.6 um2 for a 1.1 mV pair offset sigma
XMb b b hb vss sg13_lv_nmos w=64u l=0.4u ng=8
.ends det_pair
