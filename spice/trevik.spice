.include trevik_core.spice

.subckt trevik vdda vddd vss crh run mode osc_a osc_b

* BIAS
xptat vdda vss it ip pbias ptat_gen
xref vdda vss ip iref_a iref_b vh vl ref_gen

* LOGIC TO ANALOG
xls_run vdda vddd vss run run_hv ls_up
xls_mode vdda vddd vss mode mode_hv ls_up

* CORE
* One run releases both oscillators at once.
xcore vdda vddd vss it iref_a iref_b pbias vh vl run_hv run_hv mode_hv crh osc_a osc_b trevik_core

* ESTIMATED WIRE LOADS
* The generators sit some 200 um from the core.
xw_it it vss cparasitic c=30f
xw_ira iref_a vss cparasitic c=30f
xw_irb iref_b vss cparasitic c=30f
xw_ip ip vss cparasitic c=10f
xw_pbias pbias vss cparasitic c=30f
xw_vh vh vss cparasitic c=30f
xw_vl vl vss cparasitic c=30f
xw_run run_hv vss cparasitic c=30f
xw_mode mode_hv vss cparasitic c=30f
.ends trevik
