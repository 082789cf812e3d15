# Detector reading drifted 0.7 dB between -40 and 85 C

With a 12 um / 2 um rectifier pair biased at the same current as its replica, the hold nodes of the stand-in testbench differed by 225, 203 and 183 mV at the 0.5 V step at -40, 27 and 85 C. After a gain trim at 27 C the estimate was off by 0.64 dB at -40 C and 0.71 dB at 85 C, although the stand-in's output power does not change with temperature.

## Cause

A diode-connected MOS in weak inversion rectifies with a loss of about (n V_T / 2) ln(2 pi A / n V_T) below the peak amplitude A. The loss is proportional to absolute temperature and amounts to about 80 mV here, so it moves by 10 to 20 mV over the range. The long channel also put the device in moderate inversion, which added a gain change of about 3 %. A 2 um channel in weak inversion also has a transit time of nanoseconds, which the quasi-static PSP model does not show, so it is a poor rectifier at 1.95 GHz in any case.

## Fix

The pair is now 64 um / 0.4 um, deep in weak inversion, and the replica is biased at four times the rectifier's current. The replica then sits n V_T ln 4 lower, which cancels most of the logarithmic loss term and its drift. The replica's bias resistor is four units in parallel, so that both inputs drop the same voltage. On the stand-in, the error after the 27 C trim fell to at most 0.18 dB over -40 to 85 C with tt, ss and ff devices. A ratio of 8 over-compensated the small readings (0.44 dB at -40 C), because the replica then leaves weak inversion.
