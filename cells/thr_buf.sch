v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -160 200 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 240 0 0 {name=p3 lab=pbias}
C {ipin.sym} -160 280 0 0 {name=p4 lab=in}
C {opin.sym} -160 320 0 0 {name=p5 lab=out}
T {TAIL AND INPUT PAIR} 120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=M1 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
N 220 250 220 230 {lab=vdda}
C {lab_pin.sym} 220 230 0 1 {name=l1 sig_type=std_logic lab=vdda}
N 180 280 140 280 {lab=pbias}
C {lab_pin.sym} 140 280 0 0 {name=l2 sig_type=std_logic lab=pbias}
N 220 310 220 330 {lab=tail}
C {lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=tail}
N 220 280 330 280 {lab=vdda}
C {lab_pin.sym} 330 280 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {three pbias units, 0.75 uA tail} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 280 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
N 640 250 640 230 {lab=tail}
C {lab_pin.sym} 640 230 0 1 {name=l5 sig_type=std_logic lab=tail}
N 600 280 560 280 {lab=in}
C {lab_pin.sym} 560 280 0 0 {name=l6 sig_type=std_logic lab=in}
N 640 310 640 330 {lab=mirror}
C {lab_pin.sym} 640 330 0 1 {name=l7 sig_type=std_logic lab=mirror}
N 640 280 750 280 {lab=tail}
C {lab_pin.sym} 750 280 0 1 {name=l8 sig_type=std_logic lab=tail}
T {wide for gm, so the precharge settles fast after slewing; body at tail for V_H headroom} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 280 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
N 1060 250 1060 230 {lab=tail}
C {lab_pin.sym} 1060 230 0 1 {name=l9 sig_type=std_logic lab=tail}
N 1020 280 980 280 {lab=out}
C {lab_pin.sym} 980 280 0 0 {name=l10 sig_type=std_logic lab=out}
N 1060 310 1060 330 {lab=out}
C {lab_pin.sym} 1060 330 0 1 {name=l11 sig_type=std_logic lab=out}
N 1060 280 1170 280 {lab=tail}
C {lab_pin.sym} 1170 280 0 1 {name=l12 sig_type=std_logic lab=tail}
T {matched to M2, gate on out for unity feedback} 1080 340 0 0 0.2 0.2 {}
T {MIRROR LOAD} 120 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 620 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 590 220 570 {lab=mirror}
C {lab_pin.sym} 220 570 0 1 {name=l13 sig_type=std_logic lab=mirror}
N 180 620 140 620 {lab=mirror}
C {lab_pin.sym} 140 620 0 0 {name=l14 sig_type=std_logic lab=mirror}
N 220 650 220 670 {lab=vss}
C {lab_pin.sym} 220 670 0 1 {name=l15 sig_type=std_logic lab=vss}
N 220 620 330 620 {lab=vss}
C {lab_pin.sym} 330 620 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long L for low systematic offset} 240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 620 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 590 640 570 {lab=out}
C {lab_pin.sym} 640 570 0 1 {name=l17 sig_type=std_logic lab=out}
N 600 620 560 620 {lab=mirror}
C {lab_pin.sym} 560 620 0 0 {name=l18 sig_type=std_logic lab=mirror}
N 640 650 640 670 {lab=vss}
C {lab_pin.sym} 640 670 0 1 {name=l19 sig_type=std_logic lab=vss}
N 640 620 750 620 {lab=vss}
C {lab_pin.sym} 750 620 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to M4} 660 680 0 0 0.2 0.2 {}
T {COMPENSATION} 120 800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 960 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 930 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 990 0 1 {name=l22 sig_type=std_logic lab=vss}
T {600 fF dominant pole at the output, also a reservoir against comparator kickback} 240 1000 0 0 0.2 0.2 {}
T {WIRE LOADS} 120 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 1300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 1330 0 1 {name=l24 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 1330 0 1 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire load} 660 1340 0 0 0.2 0.2 {}
