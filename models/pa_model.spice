* Class-E PA on the Verilog-A model

* Needs pa_model.osdi loaded and the model cards pa_switch_fit, pa_drive_fit
* and pa_det_fit. The load network keeps the kit's MIM capacitors and the
* Q 15 inductors of pa_top.
.subckt pa_model_top rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
* input termination
Rin rf_in vss 50

* vdd decoupling of the die
* The drive's supply current steps with the enable, and without these the
* step meets the 1 nH vdd lead alone.
Cdec_vdd vdd pgnd 125p                   ; the MOS decoupling of pa_drvlast
Rquiet vdd vdd_quiet 10.5                ; pa_supply's filter and its MOS decoupling to vss
Cquiet vdd_quiet vss 50p

* gate drive and switch
Ndrive gate pa_en vdd pgnd pa_drive_fit
Nswitch drain gate pgnd pa_switch_fit
XCsh drain pgnd cap_cmim w=16u l=16u

* load network
XCs drain ns cap_cmim w=36u l=36u
XCt rf_out trap cap_cmim w=21.65u l=21.65u
Xtrap trap pgnd ind_q15 l=2.36n
Cdec vdrain pgnd 49p   ; the MOS decoupling of pa_outcaps at 0.8 V
Xfeed vdrain drain ind_q15 l=2.14n
Xseries ns rf_out ind_q15 l=6.4n

* detector
Ndet det_p det_n rf_out det_en vdd vss pa_det_fit
.ends pa_model_top
