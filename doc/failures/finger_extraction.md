# Extracted fingers simulated one by one

Magic's extraction writes every finger of a generated device as an instance of its own: 280 for the switch and 1,176 for the last driver stage. Two things went wrong with that netlist.

- The kit's MOS models hold per-device terms, the gate resistance among them, and count them once an instance. Ten one-finger copies of a 100 um switch device showed 7.3 ohm in series with their gate, against 38.9 ohm for the ten-finger device that is drawn (scratch AC run at tt, 1.95 GHz). The drawn switch therefore switched faster than the devices it is made of, and the drain efficiency read 5 points high (60.0 % at tt against 54.7 % on the schematic).
- A whole-circuit `pa_tran` run with the drawn last stage was still running after 11 minutes, against about 65 s on the schematic, which CI cannot carry over 8 runs and 40 `det_acc` runs.

## Fix

`make extract` runs `signoff extract` and then `layout/reduce.py`, which merges the fingers of each extracted block back into the schematic's devices (same nets, model, length and finger width), keeps every extracted capacitance and every other element, and writes `build/reduced/BLOCK.spice`. Fingers left over, such as the pair's dummies, stay as one device for each net pattern. The script fails, writing nothing, when a schematic device finds fewer drawn fingers on its nets than its `ng`. `signoff/parts/pa_design.toml`, `signoff/pa_switch.toml` and `signoff/pa_drvlast.toml` name the merged netlists as `extracted`, so signoff still compares them with the schematic and with Magic's capacitance. The README gives the core-seconds of each bench with the merged netlists.
