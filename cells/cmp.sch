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
C {ipin.sym} -160 280 0 0 {name=p4 lab=inp}
C {ipin.sym} -160 320 0 0 {name=p5 lab=inn}
C {opin.sym} -160 360 0 0 {name=p6 lab=out}
C {ipin.sym} -160 400 0 0 {name=p7 lab=run}
T {FIRST STAGE} 120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
N 220 250 220 230 {lab=vdda}
C {lab_pin.sym} 220 230 0 1 {name=l1 sig_type=std_logic lab=vdda}
N 180 280 140 280 {lab=pbias}
C {lab_pin.sym} 140 280 0 0 {name=l2 sig_type=std_logic lab=pbias}
N 220 310 220 330 {lab=tail}
C {lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=tail}
N 220 280 330 280 {lab=vdda}
C {lab_pin.sym} 330 280 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {four pbias units, 1 uA tail} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 280 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
N 640 250 640 230 {lab=tail}
C {lab_pin.sym} 640 230 0 1 {name=l5 sig_type=std_logic lab=tail}
N 600 280 560 280 {lab=inp}
C {lab_pin.sym} 560 280 0 0 {name=l6 sig_type=std_logic lab=inp}
N 640 310 640 330 {lab=mirror}
C {lab_pin.sym} 640 330 0 1 {name=l7 sig_type=std_logic lab=mirror}
N 640 280 750 280 {lab=tail}
C {lab_pin.sym} 750 280 0 1 {name=l8 sig_type=std_logic lab=tail}
T {weak inversion for gm, body at tail for V_H headroom} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 280 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
N 1060 250 1060 230 {lab=tail}
C {lab_pin.sym} 1060 230 0 1 {name=l9 sig_type=std_logic lab=tail}
N 1020 280 980 280 {lab=inn}
C {lab_pin.sym} 980 280 0 0 {name=l10 sig_type=std_logic lab=inn}
N 1060 310 1060 330 {lab=first}
C {lab_pin.sym} 1060 330 0 1 {name=l11 sig_type=std_logic lab=first}
N 1060 280 1170 280 {lab=tail}
C {lab_pin.sym} 1170 280 0 1 {name=l12 sig_type=std_logic lab=tail}
T {matched to M2} 1080 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 280 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1480 250 1480 230 {lab=mirror}
C {lab_pin.sym} 1480 230 0 1 {name=l13 sig_type=std_logic lab=mirror}
N 1440 280 1400 280 {lab=mirror}
C {lab_pin.sym} 1400 280 0 0 {name=l14 sig_type=std_logic lab=mirror}
N 1480 310 1480 330 {lab=vss}
C {lab_pin.sym} 1480 330 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1480 280 1590 280 {lab=vss}
C {lab_pin.sym} 1590 280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {small load keeps the first-stage node fast} 1500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 540 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 510 220 490 {lab=first}
C {lab_pin.sym} 220 490 0 1 {name=l17 sig_type=std_logic lab=first}
N 180 540 140 540 {lab=mirror}
C {lab_pin.sym} 140 540 0 0 {name=l18 sig_type=std_logic lab=mirror}
N 220 570 220 590 {lab=vss}
C {lab_pin.sym} 220 590 0 1 {name=l19 sig_type=std_logic lab=vss}
N 220 540 330 540 {lab=vss}
C {lab_pin.sym} 330 540 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to M4} 240 600 0 0 0.2 0.2 {}
T {SECOND STAGE} 120 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 880 0 0 {name=M6 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 850 220 830 {lab=second}
C {lab_pin.sym} 220 830 0 1 {name=l21 sig_type=std_logic lab=second}
N 180 880 140 880 {lab=first}
C {lab_pin.sym} 140 880 0 0 {name=l22 sig_type=std_logic lab=first}
N 220 910 220 930 {lab=vss}
C {lab_pin.sym} 220 930 0 1 {name=l23 sig_type=std_logic lab=vss}
N 220 880 330 880 {lab=vss}
C {lab_pin.sym} 330 880 0 1 {name=l24 sig_type=std_logic lab=vss}
T {twice M5 at twice its current, so no systematic offset} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 880 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
N 640 850 640 830 {lab=vdda}
C {lab_pin.sym} 640 830 0 1 {name=l25 sig_type=std_logic lab=vdda}
N 600 880 560 880 {lab=pbias}
C {lab_pin.sym} 560 880 0 0 {name=l26 sig_type=std_logic lab=pbias}
N 640 910 640 930 {lab=second}
C {lab_pin.sym} 640 930 0 1 {name=l27 sig_type=std_logic lab=second}
N 640 880 750 880 {lab=vdda}
C {lab_pin.sym} 750 880 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {four pbias units, 1 uA} 660 940 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 120 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1220 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 1190 220 1170 {lab=vdda}
C {lab_pin.sym} 220 1170 0 1 {name=l29 sig_type=std_logic lab=vdda}
N 180 1220 140 1220 {lab=second}
C {lab_pin.sym} 140 1220 0 0 {name=l30 sig_type=std_logic lab=second}
N 220 1250 220 1270 {lab=out}
C {lab_pin.sym} 220 1270 0 1 {name=l31 sig_type=std_logic lab=out}
N 220 1220 330 1220 {lab=vdda}
C {lab_pin.sym} 330 1220 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {minimum length, drives the latch only} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1220 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 1190 640 1170 {lab=out}
C {lab_pin.sym} 640 1170 0 1 {name=l33 sig_type=std_logic lab=out}
N 600 1220 560 1220 {lab=second}
C {lab_pin.sym} 560 1220 0 0 {name=l34 sig_type=std_logic lab=second}
N 640 1250 640 1270 {lab=foot}
C {lab_pin.sym} 640 1270 0 1 {name=l35 sig_type=std_logic lab=foot}
N 640 1220 750 1220 {lab=vss}
C {lab_pin.sym} 750 1220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum length} 660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1220 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 1060 1190 1060 1170 {lab=foot}
C {lab_pin.sym} 1060 1170 0 1 {name=l45 sig_type=std_logic lab=foot}
N 1020 1220 980 1220 {lab=run}
C {lab_pin.sym} 980 1220 0 0 {name=l46 sig_type=std_logic lab=run}
N 1060 1250 1060 1270 {lab=vss}
C {lab_pin.sym} 1060 1270 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1060 1220 1170 1220 {lab=vss}
C {lab_pin.sym} 1170 1220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {opens the output stage while run is low, when the low comparator idles at balance} 1080 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1220 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1480 1190 1480 1170 {lab=vdda}
C {lab_pin.sym} 1480 1170 0 1 {name=l49 sig_type=std_logic lab=vdda}
N 1440 1220 1400 1220 {lab=run}
C {lab_pin.sym} 1400 1220 0 0 {name=l50 sig_type=std_logic lab=run}
N 1480 1250 1480 1270 {lab=out}
C {lab_pin.sym} 1480 1270 0 1 {name=l51 sig_type=std_logic lab=out}
N 1480 1220 1590 1220 {lab=vdda}
C {lab_pin.sym} 1590 1220 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {holds out high while run is low} 1500 1280 0 0 0.2 0.2 {}
T {WIRE LOADS} 120 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 1560 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1530 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 1590 0 1 {name=l38 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1560 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l39 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 1590 0 1 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load} 660 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1560 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 1 {name=l41 sig_type=std_logic lab=first}
C {lab_pin.sym} 1040 1590 0 1 {name=l42 sig_type=std_logic lab=vss}
T {estimated wire load} 1080 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1560 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l43 sig_type=std_logic lab=second}
C {lab_pin.sym} 1460 1590 0 1 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 1560 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 1530 0 1 {name=l53 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1880 1590 0 1 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} 1920 1600 0 0 0.2 0.2 {}
