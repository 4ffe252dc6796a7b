gen_temp: I_T over I_REF of ptat_gen and ref_gen from 30 C to 45 C

* SUPPLY
vdda vdda 0 dc {vdd}

* GENERATORS
xptat vdda 0 it ip pbias ptat_gen
vip ip ip_ref 0
xref vdda 0 ip_ref iref_a iref_b vh vl ref_gen

* OSCILLATOR INPUT MIRRORS
vit it it_load 0
xload_t it_load it_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
via iref_a iref_a_load 0
xload_a iref_a_load iref_a_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
vib iref_b iref_b_load 0
xload_b iref_b_load iref_b_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PBIAS LOAD
* One pbias unit into a diode reads the unit current. The capacitor stands for the gates of the four followers and
* four comparators.
xunit unit pbias vdda vdda sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vunit unit unit_load 0
xload_u unit_load unit_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
cgates pbias vdda 300f

* PTAT SHARE PROBE
* A small extra current into the ip input of ref_gen shows how much of I_REF follows ip.
iextra 0 ip_ref dc 0

* The ratio moves by 0.2 % over the sweep, so the default tolerances would swamp the curvature.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save i(vit) i(via) i(vib) i(vip) i(vunit) v(vh) v(vl)
dc temp 30 45 0.25
wrdata gen_temp.dat i(vit) i(via) i(vib) v(vh) v(vl) i(vunit)

option temp=37
dc iextra 0 4n 2n
wrdata gen_share.dat i(via) i(vip)
rusage totalcputime
.endc
.end
