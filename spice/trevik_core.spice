.include relax_osc.spice

.subckt trevik_core vdda vddd vss it iref_a iref_b pbias vh vl run_a run_b mode crh osc_a osc_b

* THRESHOLD BUFFERS
xbuf_ha vdda vss pbias vh vh_a thr_buf
xbuf_la vdda vss pbias vl vl_a thr_buf
xbuf_hb vdda vss pbias vh vh_b thr_buf
xbuf_lb vdda vss pbias vl vl_b thr_buf

* OSCILLATOR A
* The dummy switch is held in its humidity position, so C_REF sees the same switch as C_T and CRH. Its hold
* switch on the unused side joins vss to vss.
xsw_a vdda vss vdda vss iref_a iin_a cdrv_a csense_a vss cref vss mode_sw
xosc_a vdda vddd vss iin_a pbias vh_a vl_a run_a cdrv_a csense_a osc_a relax_osc

* OSCILLATOR B
xsw_b vdda vss mode it iref_b iin_b cdrv_b csense_b ct crh vl_b mode_sw
xosc_b vdda vddd vss iin_b pbias vh_b vl_b run_b cdrv_b csense_b osc_b relax_osc

* C_REF, 16 UNITS
* 33.225 um squares give 1.661 pF each with the perimeter term, 26.58 pF in all.
xcref1 cref vss cap_cmim w=33.225u l=33.225u
xcref2 cref vss cap_cmim w=33.225u l=33.225u
xcref3 cref vss cap_cmim w=33.225u l=33.225u
xcref4 cref vss cap_cmim w=33.225u l=33.225u
xcref5 cref vss cap_cmim w=33.225u l=33.225u
xcref6 cref vss cap_cmim w=33.225u l=33.225u
xcref7 cref vss cap_cmim w=33.225u l=33.225u
xcref8 cref vss cap_cmim w=33.225u l=33.225u
xcref9 cref vss cap_cmim w=33.225u l=33.225u
xcref10 cref vss cap_cmim w=33.225u l=33.225u
xcref11 cref vss cap_cmim w=33.225u l=33.225u
xcref12 cref vss cap_cmim w=33.225u l=33.225u
xcref13 cref vss cap_cmim w=33.225u l=33.225u
xcref14 cref vss cap_cmim w=33.225u l=33.225u
xcref15 cref vss cap_cmim w=33.225u l=33.225u
xcref16 cref vss cap_cmim w=33.225u l=33.225u

* C_T, 16 UNITS OF THE SAME SIZE
xct1 ct vss cap_cmim w=33.225u l=33.225u
xct2 ct vss cap_cmim w=33.225u l=33.225u
xct3 ct vss cap_cmim w=33.225u l=33.225u
xct4 ct vss cap_cmim w=33.225u l=33.225u
xct5 ct vss cap_cmim w=33.225u l=33.225u
xct6 ct vss cap_cmim w=33.225u l=33.225u
xct7 ct vss cap_cmim w=33.225u l=33.225u
xct8 ct vss cap_cmim w=33.225u l=33.225u
xct9 ct vss cap_cmim w=33.225u l=33.225u
xct10 ct vss cap_cmim w=33.225u l=33.225u
xct11 ct vss cap_cmim w=33.225u l=33.225u
xct12 ct vss cap_cmim w=33.225u l=33.225u
xct13 ct vss cap_cmim w=33.225u l=33.225u
xct14 ct vss cap_cmim w=33.225u l=33.225u
xct15 ct vss cap_cmim w=33.225u l=33.225u
xct16 ct vss cap_cmim w=33.225u l=33.225u

* ESTIMATED WIRE LOADS
* The array is about 270 x 135 um, so the capacitor tops and the buffer outputs run some 150 um.
xw_cref cref vss cparasitic c=40f
xw_ct ct vss cparasitic c=40f
xw_crh crh vss cparasitic c=60f
xw_vh vh vss cparasitic c=30f
xw_vl vl vss cparasitic c=30f
xw_vha vh_a vss cparasitic c=15f
xw_vla vl_a vss cparasitic c=15f
xw_vhb vh_b vss cparasitic c=15f
xw_vlb vl_b vss cparasitic c=15f
xw_pbias pbias vss cparasitic c=40f
xw_ia iin_a vss cparasitic c=10f
xw_ib iin_b vss cparasitic c=10f
xw_it it vss cparasitic c=20f
xw_ira iref_a vss cparasitic c=20f
xw_irb iref_b vss cparasitic c=20f
xw_runa run_a vss cparasitic c=20f
xw_runb run_b vss cparasitic c=20f
xw_mode mode vss cparasitic c=20f
xw_osca osc_a vss cparasitic c=20f
xw_oscb osc_b vss cparasitic c=20f
.ends trevik_core
