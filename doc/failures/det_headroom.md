# Detector outputs left the load current sinks at slow_cold

With the bias of nodes `a` and `b` taken from a divider at 0.76 vdd, `det_n` sat at 0.11 V at slow_cold (-40 C, 1.14 V). The follower loads need about 0.15 V to stay in saturation, so the lower output would have lost its gain there.

## Cause

`det_n` is the bias less the rectifier's and the follower's gate-source voltages, and both rise by about 80 mV at slow and cold. The divider's Thevenin resistance also dropped the rectifier currents, which took another 0.1 V.

## Fix

The bias is now taken from vdd through one resistor that carries only the rectifier currents, so it sits about 0.17 V below vdd. On the stand-in testbench `det_n` is now 0.21 V at slow_cold and 0.32 V at tt, and the whole circuit sits at 0.33 V at tt.
