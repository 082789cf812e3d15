* Rectifier pair offset at the detector's bias

* Both devices carry the rectifier's current in det_peak at tt (12.5 uA), and
* a and b sit where det_peak's bias holds them (vdd - 0.185 V).
.param ibias=12.5u
Xpair a ha b hb vss det_pair
Vvss vss 0 0
Va a 0 {vdd-0.185}
Vb b 0 {vdd-0.185}
Ia ha vss {ibias}
Ib hb vss {ibias}

.control
op
let offset_mv = abs((v(a) - v(ha)) - (v(b) - v(hb)))*1e3
let vgs_a_mv = (v(a) - v(ha))*1e3
print vgs_a_mv
print offset_mv
.endc
.end
