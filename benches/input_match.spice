* Input stage reflection at the carrier

.include ../circuits/pa_input.spice

* feed vdd through the package lead, return vss through its two bond wires
Vvdd vdd_board 0 {vdd}
Lvdd vdd_board vdd_lead 1n
Rvdd vdd_lead vdd 0.1
Xlvss vss 0 ind_q15 l=0.5n

* enable the stage, so it biases through its feedback
Ven en vdd 0

* drive rf_in from 50 ohm through the pad
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Cpad rf_in 0 150f

Xdut rf_in en out vdd vss pa_input

* load out with the first driver stage's gates, which it drives directly
Cnext out vss 0.2p

.control
save rf_in source out vdd xdut.x xdut.first xdut.y

* check the bias first
* A failed operating point comes back from ngspice's transient fallback
* without an error, so the bias itself is checked. The first stage rests low
* of its trip point, with x held above first by the current of Xup through
* Xfb. The gain stage's output rests above its input by the divider of Xfb2
* and Xpd (about 0.17 of the output).
op
let supply = v(vdd)
let bias_first = v(xdut.first)
let bias_x = v(xdut.x)
let bias_out = v(out)
let bias_y = v(xdut.y)
let offset_first = bias_x - bias_first
let offset_gain = bias_out - bias_y
echo "bias: first $&bias_first V, x $&bias_x V, out $&bias_out V, y $&bias_y V, vdd $&supply V"
if bias_first lt 0.1 * supply or bias_first gt 0.5 * supply or offset_first lt 0.1 * supply or bias_x gt 0.8 * supply
  echo "error: the first stage has no valid operating point below its trip point"
  quit 1
end
if bias_out lt 0.2 * supply or bias_out gt 0.8 * supply or offset_gain lt 0.05 * bias_out or offset_gain gt 0.2 * bias_out
  echo "error: the gain stage has no valid operating point above its trip point"
  quit 1
end

* take the reflection at the carrier
ac lin 1 1.95g 1.95g
let gamma = 2 * v(rf_in) / v(source) - 1
let magnitude = mag(gamma)

* The floor of -180 dB keeps an exact match printable, because db() refuses zero.
let s11_db = db(magnitude + 1e-9)
let angle = 180 / pi * cph(gamma)
echo "rf_in: gamma $&magnitude at $&angle deg"
echo "s11_db = $&s11_db"
.endc
.end
