* thr_buf loop gain at V_L and V_H, loaded by its comparator

.option sparse

* SUPPLY AND BIAS
Vdd vdda 0 {vdd}
Xptat vdda 0 it ip pbias ptat_gen
Xload_t it it 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xload_p ip ip 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* LOW THRESHOLD, LOADED BY THE LOW COMPARATOR
Vtap_low ref_low 0 0.5 ac 1
Rtap_low ref_low tap_low 100k
Xdecouple_low tap_low 0 cap_cmim w=36.5e-6 l=36.5e-6
Xbuf_low vdda 0 pbias tap_low vl thr_buf
Vsense_low sense_low 0 0.55
Xcmp_low vdda 0 pbias vl sense_low s vdda cmp
Xlatch_low s 0 cparasitic C=5f

* HIGH THRESHOLD, LOADED BY THE HIGH COMPARATOR
Vtap_high ref_high 0 1.3 ac 1
Rtap_high ref_high tap_high 100k
Xdecouple_high tap_high 0 cap_cmim w=36.5e-6 l=36.5e-6
Xbuf_high vdda 0 pbias tap_high vh thr_buf
Vsense_high sense_high 0 1.25
Xcmp_high vdda 0 pbias sense_high vh r vdda cmp
Xlatch_high r 0 cparasitic C=5f

.control
set num_threads=1
ac dec 100 1k 1g

* The follower is closed inside thr_buf, so no source can be put in series with its loop.
* For a differential OTA at unity feedback the closed-loop gain is H = T/(1 + T), so T = H/(1 - H).
let loop_low = (v(vl)/v(tap_low))/(1 - v(vl)/v(tap_low))
let loop_high = (v(vh)/v(tap_high))/(1 - v(vh)/v(tap_high))
let gain_low = db(loop_low)
let gain_high = db(loop_high)
let phase_low = 180/pi*cph(loop_low)
let phase_high = 180/pi*cph(loop_high)

meas ac ugf_low when gain_low=0
meas ac ugf_high when gain_high=0
meas ac phase_at_low find phase_low at=ugf_low
meas ac phase_at_high find phase_high at=ugf_high

let pm_vl_deg = 180 + phase_at_low
let pm_vh_deg = 180 + phase_at_high
let phase_margin_deg = pm_vl_deg
if pm_vh_deg < pm_vl_deg
  let phase_margin_deg = pm_vh_deg
end
let ugf_khz = ugf_low/1e3
if ugf_high < ugf_low
  let ugf_khz = ugf_high/1e3
end
print pm_vl_deg pm_vh_deg phase_margin_deg ugf_khz
rusage totalcputime
.endc

.end
