noise: current noise at the oscillator inputs and voltage noise of osc A's threshold followers

* ngspice runs no .noise under KLU, which the configuration sets for the other analyses
.option sparse

* SUPPLY
vdda vdda 0 dc {vdd}

* NOISE INPUT
* .noise needs an input source with an AC value, and one on VDDA would upset the C_REF reading.
vin in 0 dc 0 ac 1
rin in 0 1k

* GENERATORS
xptat vdda 0 it ip pbias ptat_gen
xref vdda 0 ip iref_a iref_b vh vl ref_gen

* OSCILLATOR INPUT DIODES
* The size of the osc_drive input diode, 2/8 um.
vit it it_load 0
xload_t it_load it_load 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
via iref_a iref_a_load 0
xload_a iref_a_load iref_a_load 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_b iref_b iref_b 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* THRESHOLD FOLLOWERS OF OSC A
* Each drives two comparator inputs and its wire, about 50 fF.
xbuf_h vdda 0 pbias vh vh_a thr_buf
xbuf_l vdda 0 pbias vl vl_a thr_buf
cload_h vh_a 0 50f
cload_l vl_a 0 50f

* CURRENT SENSES
* A 1 ohm CCVS turns each input current into a noiseless voltage that .noise can take as its output.
hit nit 0 vit 1
hia nia 0 via 1

* C_REF
* An unpowered core holds C_REF with its switches off, and 1 A of AC at its node reads the capacitance.
xcore 0 0 0 0 0 0 0 0 0 0 0 0 crh osc_a_core osc_b_core trevik_core
iac 0 xcore.cref dc 0 ac 1

.control
set num_threads=1

* From 1 mHz, since a 16-bit conversion averages over about 3 s
op
print i(vit) i(via) v(vh_a) v(vl_a)

ac lin 1 100k 100k
let c_ref = imag(1/v(xcore.cref))/(2*pi*100e3)
print c_ref

noise v(nit) vin dec 20 1m 10meg
setplot noise1
wrdata noise_it.dat onoise_spectrum

noise v(nia) vin dec 20 1m 10meg
setplot noise3
wrdata noise_iref.dat onoise_spectrum

noise v(vh_a) vin dec 20 1m 10meg
setplot noise5
wrdata noise_vh.dat onoise_spectrum

noise v(vl_a) vin dec 20 1m 10meg
setplot noise7
wrdata noise_vl.dat onoise_spectrum
rusage totalcputime
.endc
.end
