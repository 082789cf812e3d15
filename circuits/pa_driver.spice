* Tapered driver

.subckt pa_driver in out en vdd pgnd
* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn en_b en pgnd pgnd sg13_lv_nmos w=0.5u l=0.13u

* coupling from the input stage
* The input stage returns to vss and this one to pgnd, so only the carrier
* crosses between them and the ground bounce of neither reaches the other's
* bias.
Xcc y in cap_cmim w=20u l=20u   ; 0.6 pF, four times the gain stage's input

* self-biased gain stage
* The stage sits at its own trip point, so even -6 dBm of drive (0.16 V at
* the pad) swings it to both rails at slow_cold.
XMpa amp y vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
XMna amp y pgnd pgnd sg13_lv_nmos w=12u l=0.13u ng=3   ; P to N near 3.3, so its trip point sits well above the first stage's
Xfb amp fb pgnd rhigh w=0.5u l=6u        ; 20 kohm

* feedback switch and hold-off while disabled
* As in the input stage: y is held low, so amp rests high, the feedback
* carries no current and last_out rests low.
XMfbn fb en y pgnd sg13_lv_nmos w=4u l=0.13u
XMfbp fb en_b y vdd sg13_lv_pmos w=4u l=0.13u
XMoff y en_b pgnd pgnd sg13_lv_nmos w=2u l=0.13u

* first stage
* Its trip point sits below the gain stage's, so a chain with no drive rests
* at the rails. With matched trip points an idle chain sits at mid-rail and
* oscillates near 0.8 GHz through the supply and ground leads.
XMp1 mid amp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
XMn1 mid amp pgnd pgnd sg13_lv_nmos w=36u l=0.13u ng=9

* second stage
XMp2 out mid vdd vdd sg13_lv_pmos w=224u l=0.13u ng=28   ; P to N ratio sets the gate duty cycle near 50 %
XMn2 out mid pgnd pgnd sg13_lv_nmos w=192u l=0.13u ng=24
.ends pa_driver
