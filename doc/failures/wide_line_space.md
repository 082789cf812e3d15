# Wide lines closer than the kit's wide-line space

The kit's rule deck holds, beside the plain minimum spaces, larger spaces for wide lines that run side by side: 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um over a run of more than 1 um (M3.e on Metal3), and 5 um on TopMetal2 beside a line wider than 5 um over a run of more than 50 um (TM2.bR). A KLayout run of the kit's rules on commit 93bdec1 found one place of each, which the `drc` check of `signoff run` had not reported:

- `pa_driver`: the Metal3 band of `p1` over the upper halves of the strips of `XMp1` stood 0.23 um from the `mid` band below it, both 1.65 um or more wide and 6.1 um side by side (M3.e, at 46.51, 19.015 um).
- `pa_outcaps`: the `vdrain` and `pgnd` top rails, each 29.25 um wide on TopMetal1 and TopMetal2, stood 4 um apart over their 139 um length (TM2.bR, at 112.71, 32.25 um).

## Cause

Each script spaced these lines by the plain minimum of its layer (0.21 um on Metal3, 2 um on TopMetal2) with a little room, and not by the wide-line space that the lines' widths call for.

## Fix

`layout/pa_driver.tcl` starts the `p1` band 0.06 um higher, so the two bands stand 0.29 um apart; the band's Via2 cuts and the Metal4 bridge over it follow. `layout/pa_outcaps.tcl` sets the rails 5.2 um apart (`rail_gap`), so each is 28.65 um wide. Both spaces were read off the written GDS. `signoff run` of both blocks then ended in SIGNOFF PASS (DRC, LVS, extraction and each block's row). The extracted wiring moved by 0.3 fF on `mid` and `p1` of `pa_driver` and by 4 fF between `vdrain` and `pgnd` of `pa_outcaps`; the layout notes of both blocks give the new figures.
