startup: ptat_gen and ref_gen after a 10 us ramp of VDDA from 0 V

* SUPPLY
vdda vdda 0 pwl(0 0 10u {vdd})

* GENERATORS
xptat vdda 0 it ip pbias ptat_gen
xref vdda 0 ip iref_a iref_b vh vl ref_gen

* OSCILLATOR INPUT MIRRORS
vit it it_load 0
xload_t it_load it_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
via iref_a iref_a_load 0
xload_a iref_a_load iref_a_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_b iref_b iref_b 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PBIAS LOAD
xunit unit pbias vdda vdda sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xload_u unit unit 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
cgates pbias vdda 300f

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vit) i(via)
tran 0.1u 300u
wrdata startup.dat i(vit) i(via)
rusage totalcputime
.endc
.end
