v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -160 200 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 240 0 0 {name=p3 lab=s}
C {ipin.sym} -160 280 0 0 {name=p4 lab=r}
C {ipin.sym} -160 320 0 0 {name=p5 lab=run}
C {opin.sym} -160 360 0 0 {name=p6 lab=q}
C {opin.sym} -160 400 0 0 {name=p7 lab=qb}
T {QB GATE, NOR OF S AND Q} 120 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 620 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 220 590 220 570 {lab=vdda}
C {lab_pin.sym} 220 570 0 1 {name=l9 sig_type=std_logic lab=vdda}
N 180 620 140 620 {lab=s}
C {lab_pin.sym} 140 620 0 0 {name=l10 sig_type=std_logic lab=s}
N 220 650 220 670 {lab=stack1}
C {lab_pin.sym} 220 670 0 1 {name=l11 sig_type=std_logic lab=stack1}
N 220 620 330 620 {lab=vdda}
C {lab_pin.sym} 330 620 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {two in series, so twice the width} 240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 620 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 1060 590 1060 570 {lab=stack1}
C {lab_pin.sym} 1060 570 0 1 {name=l17 sig_type=std_logic lab=stack1}
N 1020 620 980 620 {lab=q}
C {lab_pin.sym} 980 620 0 0 {name=l18 sig_type=std_logic lab=q}
N 1060 650 1060 670 {lab=qb}
C {lab_pin.sym} 1060 670 0 1 {name=l19 sig_type=std_logic lab=qb}
N 1060 620 1170 620 {lab=vdda}
C {lab_pin.sym} 1170 620 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {series with M3} 1080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 620 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 1480 590 1480 570 {lab=qb}
C {lab_pin.sym} 1480 570 0 1 {name=l21 sig_type=std_logic lab=qb}
N 1440 620 1400 620 {lab=s}
C {lab_pin.sym} 1400 620 0 0 {name=l22 sig_type=std_logic lab=s}
N 1480 650 1480 670 {lab=vss}
C {lab_pin.sym} 1480 670 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1480 620 1590 620 {lab=vss}
C {lab_pin.sym} 1590 620 0 1 {name=l24 sig_type=std_logic lab=vss}
T {set, and the idle clear of qb, since both comparators hold their outputs high for all of run low} 1500 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 880 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 850 640 830 {lab=qb}
C {lab_pin.sym} 640 830 0 1 {name=l29 sig_type=std_logic lab=qb}
N 600 880 560 880 {lab=q}
C {lab_pin.sym} 560 880 0 0 {name=l30 sig_type=std_logic lab=q}
N 640 910 640 930 {lab=vss}
C {lab_pin.sym} 640 930 0 1 {name=l31 sig_type=std_logic lab=vss}
N 640 880 750 880 {lab=vss}
C {lab_pin.sym} 750 880 0 1 {name=l32 sig_type=std_logic lab=vss}
T {feedback} 660 940 0 0 0.2 0.2 {}
T {Q GATE, AND-OR-INVERT OF R AND RUN WITH QB} 120 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1220 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 220 1190 220 1170 {lab=vdda}
C {lab_pin.sym} 220 1170 0 1 {name=l33 sig_type=std_logic lab=vdda}
N 180 1220 140 1220 {lab=r}
C {lab_pin.sym} 140 1220 0 0 {name=l34 sig_type=std_logic lab=r}
N 220 1250 220 1270 {lab=stack3}
C {lab_pin.sym} 220 1270 0 1 {name=l35 sig_type=std_logic lab=stack3}
N 220 1220 330 1220 {lab=vdda}
C {lab_pin.sym} 330 1220 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {parallel pair in series with M11} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1220 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 640 1190 640 1170 {lab=vdda}
C {lab_pin.sym} 640 1170 0 1 {name=l37 sig_type=std_logic lab=vdda}
N 600 1220 560 1220 {lab=run}
C {lab_pin.sym} 560 1220 0 0 {name=l38 sig_type=std_logic lab=run}
N 640 1250 640 1270 {lab=stack3}
C {lab_pin.sym} 640 1270 0 1 {name=l39 sig_type=std_logic lab=stack3}
N 640 1220 750 1220 {lab=vdda}
C {lab_pin.sym} 750 1220 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {run low holds q high} 660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1220 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 1060 1190 1060 1170 {lab=stack3}
C {lab_pin.sym} 1060 1170 0 1 {name=l41 sig_type=std_logic lab=stack3}
N 1020 1220 980 1220 {lab=qb}
C {lab_pin.sym} 980 1220 0 0 {name=l42 sig_type=std_logic lab=qb}
N 1060 1250 1060 1270 {lab=q}
C {lab_pin.sym} 1060 1270 0 1 {name=l43 sig_type=std_logic lab=q}
N 1060 1220 1170 1220 {lab=vdda}
C {lab_pin.sym} 1170 1220 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {feedback} 1080 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1220 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1480 1190 1480 1170 {lab=q}
C {lab_pin.sym} 1480 1170 0 1 {name=l45 sig_type=std_logic lab=q}
N 1440 1220 1400 1220 {lab=r}
C {lab_pin.sym} 1400 1220 0 0 {name=l46 sig_type=std_logic lab=r}
N 1480 1250 1480 1270 {lab=stack4}
C {lab_pin.sym} 1480 1270 0 1 {name=l47 sig_type=std_logic lab=stack4}
N 1480 1220 1590 1220 {lab=vss}
C {lab_pin.sym} 1590 1220 0 1 {name=l48 sig_type=std_logic lab=vss}
T {two in series, so twice the width} 1500 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1480 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 1450 220 1430 {lab=stack4}
C {lab_pin.sym} 220 1430 0 1 {name=l49 sig_type=std_logic lab=stack4}
N 180 1480 140 1480 {lab=run}
C {lab_pin.sym} 140 1480 0 0 {name=l50 sig_type=std_logic lab=run}
N 220 1510 220 1530 {lab=vss}
C {lab_pin.sym} 220 1530 0 1 {name=l51 sig_type=std_logic lab=vss}
N 220 1480 330 1480 {lab=vss}
C {lab_pin.sym} 330 1480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {reset only while running} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1480 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 1450 640 1430 {lab=q}
C {lab_pin.sym} 640 1430 0 1 {name=l53 sig_type=std_logic lab=q}
N 600 1480 560 1480 {lab=qb}
C {lab_pin.sym} 560 1480 0 0 {name=l54 sig_type=std_logic lab=qb}
N 640 1510 640 1530 {lab=vss}
C {lab_pin.sym} 640 1530 0 1 {name=l55 sig_type=std_logic lab=vss}
N 640 1480 750 1480 {lab=vss}
C {lab_pin.sym} 750 1480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {feedback} 660 1540 0 0 0.2 0.2 {}
T {WIRE LOADS} 120 1660 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 620 1820 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l59 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 620 1850 0 1 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load} 660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1820 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l63 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1460 1850 0 1 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2080 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 2050 0 1 {name=l65 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 200 2110 0 1 {name=l66 sig_type=std_logic lab=vss}
T {estimated wire load} 240 2120 0 0 0.2 0.2 {}
