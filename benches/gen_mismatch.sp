gen_mismatch: I_T and I_REF of ptat_gen and ref_gen from 31 C to 43 C under mismatch

* SUPPLY
vdda vdda 0 dc {vdd}

* GENERATORS
xptat vdda 0 it ip pbias ptat_gen
xref vdda 0 ip iref_a iref_b vh vl ref_gen

* OSCILLATOR INPUT MIRRORS
vit it it_load 0
xload_t it_load it_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
via iref_a iref_a_load 0
xload_a iref_a_load iref_a_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_b iref_b iref_b 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* A 2 C step moves I_T by only 0.6 %, so the run's reltol of 1e-4 would blur the slope.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save i(vit) i(via)
dc temp 31 43 2
wrdata gen_mismatch.dat i(vit) i(via)
rusage totalcputime
.endc
.end
