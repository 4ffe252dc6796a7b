* Generators, level shifters and trevik_core, joined as in trevik, for the model's block runs. The generator
* outputs (it_gen, iref_a_gen, iref_b_gen) and the core inputs (it, iref_a, iref_b) are left apart for the deck
* that includes this file to join them.

* SUPPLIES
* VDDA rises from 0 V in 10 us, so no run needs the idle circuit's own operating point.
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 dc {vddd}

* CONTROL PINS
* Each oscillator has its own run, driven through 1 kohm with 5 ns edges. The including deck sets release_a,
* release_b, mode_start, mode_change and mode_end.
vrun_a run_a_src 0 pwl(0 0 {release_a} 0 {release_a + 5n} {vddd})
vrun_b run_b_src 0 pwl(0 0 {release_b} 0 {release_b + 5n} {vddd})
vmode mode_src 0 pwl(0 {vddd * mode_start} {mode_change} {vddd * mode_start} {mode_change + 5n} {vddd * mode_end})
rrun_a run_a_src run_a 1k
rrun_b run_b_src run_b 1k
rmode mode_src mode 1k
xls_run_a vdda vddd 0 run_a run_a_hv ls_up
xls_run_b vdda vddd 0 run_b run_b_hv ls_up
xls_mode vdda vddd 0 mode mode_hv ls_up

* GENERATORS
xptat vdda 0 it_gen ip pbias ptat_gen
xref vdda 0 ip iref_a_gen iref_b_gen vh vl ref_gen

* CORE
xcore vdda vddd 0 it iref_a iref_b pbias vh vl run_a_hv run_b_hv mode_hv crh osc_a osc_b trevik_core

* SENSOR AT 50 %RH
csensor crh 0 {25.92p + 0.0133p * 50}

* ESTIMATED WIRE LOADS
xw_it it 0 cparasitic c=30f
xw_ira iref_a 0 cparasitic c=30f
xw_irb iref_b 0 cparasitic c=30f
xw_ip ip 0 cparasitic c=10f
xw_pbias pbias 0 cparasitic c=30f
xw_vh vh 0 cparasitic c=30f
xw_vl vl 0 cparasitic c=30f
xw_run_a run_a_hv 0 cparasitic c=30f
xw_run_b run_b_hv 0 cparasitic c=30f
xw_mode mode_hv 0 cparasitic c=30f

* COUNTER INPUT LOADS
cla osc_a 0 5f
clb osc_b 0 5f
