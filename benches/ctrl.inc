* The bridge levels are model parameters and cannot follow the vddd node, so the deck passes
* its corner's VDDD as vlogic. Without it they hold the typical corner's 1.2 V.
* Icarus sees no edge on an input that is already low at time zero, so RST_N must start high
* and fall after the first timestep, or every register stays unknown until START.
.subckt ctrl_cosim vddd vss rst_n start mode long_count sclk osc_a osc_b sdo dtr run amode
+ vlogic=1.2

* INPUT PIN LOAD
crst_n  rst_n      vss 5f
cstart  start      vss 5f
cmode   mode       vss 5f
clong   long_count vss 5f
csclk   sclk       vss 5f
cosc_a  osc_a      vss 5f
cosc_b  osc_b      vss 5f

* INPUT BRIDGES
ain [%vd(rst_n vss) %vd(start vss) %vd(mode vss) %vd(long_count vss) %vd(sclk vss)
+ %vd(osc_a vss) %vd(osc_b vss)]
+ [rst_n_d start_d mode_d long_d sclk_d osc_a_d osc_b_d] ctrl_threshold
.model ctrl_threshold adc_bridge in_low={vlogic/2} in_high={vlogic/2}

* LOGIC
* Bits map to each vector most significant first, in the order of the wrapper's ports.
alogic [rst_n_d start_d mode_d long_d sclk_d osc_a_d osc_b_d]
+ [sdo_d dtr_d run_d amode_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trevik_ctrl.vvp"]

* OUTPUT DRIVERS
aout [sdo_d dtr_d run_d amode_d] [%vd(sdo_src vss) %vd(dtr_src vss) %vd(run_src vss)
+ %vd(amode_src vss)] ctrl_driver
.model ctrl_driver dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=2n t_fall=2n

rsdo   sdo_src   sdo   1k
rdtr   dtr_src   dtr   1k
rrun   run_src   run   1k
ramode amode_src amode 1k
.ends ctrl_cosim
