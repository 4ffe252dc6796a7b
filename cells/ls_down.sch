v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -160 200 0 0 {name=p2 lab=vddd}
C {iopin.sym} -160 240 0 0 {name=p3 lab=vss}
C {ipin.sym} -160 280 0 0 {name=p4 lab=in}
C {opin.sym} -160 320 0 0 {name=p5 lab=out}
T {THICK-OXIDE INPUT INVERTER AT VDDD} 120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
N 220 250 220 230 {lab=vddd}
C {lab_pin.sym} 220 230 0 1 {name=l1 sig_type=std_logic lab=vddd}
N 180 280 140 280 {lab=in}
C {lab_pin.sym} 140 280 0 0 {name=l2 sig_type=std_logic lab=in}
N 220 310 220 330 {lab=mid}
C {lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=mid}
N 220 280 330 280 {lab=vddd}
C {lab_pin.sym} 330 280 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {wide, only 1.08 V of VSG at slow_cold} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 280 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 250 640 230 {lab=mid}
C {lab_pin.sym} 640 230 0 1 {name=l5 sig_type=std_logic lab=mid}
N 600 280 560 280 {lab=in}
C {lab_pin.sym} 560 280 0 0 {name=l6 sig_type=std_logic lab=in}
N 640 310 640 330 {lab=vss}
C {lab_pin.sym} 640 330 0 1 {name=l7 sig_type=std_logic lab=vss}
N 640 280 750 280 {lab=vss}
C {lab_pin.sym} 750 280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {full vdda drive on its gate} 660 340 0 0 0.2 0.2 {}
T {CORE OUTPUT INVERTER} 120 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 590 220 570 {lab=vddd}
C {lab_pin.sym} 220 570 0 1 {name=l9 sig_type=std_logic lab=vddd}
N 180 620 140 620 {lab=mid}
C {lab_pin.sym} 140 620 0 0 {name=l10 sig_type=std_logic lab=mid}
N 220 650 220 670 {lab=out}
C {lab_pin.sym} 220 670 0 1 {name=l11 sig_type=std_logic lab=out}
N 220 620 330 620 {lab=vddd}
C {lab_pin.sym} 330 620 0 1 {name=l12 sig_type=std_logic lab=vddd}
T {sg13_lv at VDDD} 240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 620 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 590 640 570 {lab=out}
C {lab_pin.sym} 640 570 0 1 {name=l13 sig_type=std_logic lab=out}
N 600 620 560 620 {lab=mid}
C {lab_pin.sym} 560 620 0 0 {name=l14 sig_type=std_logic lab=mid}
N 640 650 640 670 {lab=vss}
C {lab_pin.sym} 640 670 0 1 {name=l15 sig_type=std_logic lab=vss}
N 640 620 750 620 {lab=vss}
C {lab_pin.sym} 750 620 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sg13_lv at VDDD} 660 680 0 0 0.2 0.2 {}
T {WIRE LOADS} 120 800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 960 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 930 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 200 990 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1000 0 0 0.2 0.2 {}
