v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 160 0 0 {name=p1 lab=vdda}
C {iopin.sym} -160 200 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 240 0 0 {name=p3 lab=iin}
C {ipin.sym} -160 280 0 0 {name=p4 lab=run}
C {ipin.sym} -160 320 0 0 {name=p5 lab=q}
C {ipin.sym} -160 360 0 0 {name=p6 lab=qb}
C {ipin.sym} -160 400 0 0 {name=p7 lab=vl}
C {iopin.sym} -160 440 0 0 {name=p8 lab=cap}
T {INPUT MIRROR} 120 120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 280 0 0 {name=M1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 220 250 220 230 {lab=iin}
C {lab_pin.sym} 220 230 0 1 {name=l1 sig_type=std_logic lab=iin}
N 180 280 140 280 {lab=iin}
C {lab_pin.sym} 140 280 0 0 {name=l2 sig_type=std_logic lab=iin}
N 220 310 220 330 {lab=vss}
C {lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=vss}
N 220 280 330 280 {lab=vss}
C {lab_pin.sym} 330 280 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input diode, long L for output resistance} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 280 0 0 {name=M2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 640 250 640 230 {lab=sink}
C {lab_pin.sym} 640 230 0 1 {name=l5 sig_type=std_logic lab=sink}
N 600 280 560 280 {lab=iin}
C {lab_pin.sym} 560 280 0 0 {name=l6 sig_type=std_logic lab=iin}
N 640 310 640 330 {lab=vss}
C {lab_pin.sym} 640 330 0 1 {name=l7 sig_type=std_logic lab=vss}
N 640 280 750 280 {lab=vss}
C {lab_pin.sym} 750 280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:1 sink, matched to M1} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 1060 250 1060 230 {lab=pgate}
C {lab_pin.sym} 1060 230 0 1 {name=l9 sig_type=std_logic lab=pgate}
N 1020 280 980 280 {lab=iin}
C {lab_pin.sym} 980 280 0 0 {name=l10 sig_type=std_logic lab=iin}
N 1060 310 1060 330 {lab=vss}
C {lab_pin.sym} 1060 330 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1060 280 1170 280 {lab=vss}
C {lab_pin.sym} 1170 280 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1:1 copy into the PMOS diode} 1080 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 280 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 1480 250 1480 230 {lab=vdda}
C {lab_pin.sym} 1480 230 0 1 {name=l13 sig_type=std_logic lab=vdda}
N 1440 280 1400 280 {lab=pgate}
C {lab_pin.sym} 1400 280 0 0 {name=l14 sig_type=std_logic lab=pgate}
N 1480 310 1480 330 {lab=pgate}
C {lab_pin.sym} 1480 330 0 1 {name=l15 sig_type=std_logic lab=pgate}
N 1480 280 1590 280 {lab=vdda}
C {lab_pin.sym} 1590 280 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {PMOS diode} 1500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 540 0 0 {name=M5 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 220 510 220 490 {lab=vdda}
C {lab_pin.sym} 220 490 0 1 {name=l17 sig_type=std_logic lab=vdda}
N 180 540 140 540 {lab=pgate}
C {lab_pin.sym} 140 540 0 0 {name=l18 sig_type=std_logic lab=pgate}
N 220 570 220 590 {lab=source}
C {lab_pin.sym} 220 590 0 1 {name=l19 sig_type=std_logic lab=source}
N 220 540 330 540 {lab=vdda}
C {lab_pin.sym} 330 540 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {1:1 source, matched to M4} 240 600 0 0 0.2 0.2 {}
T {STEERING SWITCHES} 120 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 880 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 850 220 830 {lab=source}
C {lab_pin.sym} 220 830 0 1 {name=l21 sig_type=std_logic lab=source}
N 180 880 140 880 {lab=charge}
C {lab_pin.sym} 140 880 0 0 {name=l22 sig_type=std_logic lab=charge}
N 220 910 220 930 {lab=cap}
C {lab_pin.sym} 220 930 0 1 {name=l23 sig_type=std_logic lab=cap}
N 220 880 330 880 {lab=vss}
C {lab_pin.sym} 330 880 0 1 {name=l24 sig_type=std_logic lab=vss}
T {source into cap, gate at vdda against a cap below 1.5 V} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 880 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 850 640 830 {lab=source}
C {lab_pin.sym} 640 830 0 1 {name=l25 sig_type=std_logic lab=source}
N 600 880 560 880 {lab=charge_n}
C {lab_pin.sym} 560 880 0 0 {name=l26 sig_type=std_logic lab=charge_n}
N 640 910 640 930 {lab=source_dump}
C {lab_pin.sym} 640 930 0 1 {name=l27 sig_type=std_logic lab=source_dump}
N 640 880 750 880 {lab=vss}
C {lab_pin.sym} 750 880 0 1 {name=l28 sig_type=std_logic lab=vss}
T {source to its dump} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1060 850 1060 830 {lab=cap}
C {lab_pin.sym} 1060 830 0 1 {name=l29 sig_type=std_logic lab=cap}
N 1020 880 980 880 {lab=discharge}
C {lab_pin.sym} 980 880 0 0 {name=l30 sig_type=std_logic lab=discharge}
N 1060 910 1060 930 {lab=sink}
C {lab_pin.sym} 1060 930 0 1 {name=l31 sig_type=std_logic lab=sink}
N 1060 880 1170 880 {lab=vss}
C {lab_pin.sym} 1170 880 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cap into the sink} 1080 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 880 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1480 850 1480 830 {lab=sink_dump}
C {lab_pin.sym} 1480 830 0 1 {name=l33 sig_type=std_logic lab=sink_dump}
N 1440 880 1400 880 {lab=discharge_n}
C {lab_pin.sym} 1400 880 0 0 {name=l34 sig_type=std_logic lab=discharge_n}
N 1480 910 1480 930 {lab=sink}
C {lab_pin.sym} 1480 930 0 1 {name=l35 sig_type=std_logic lab=sink}
N 1480 880 1590 880 {lab=vss}
C {lab_pin.sym} 1590 880 0 1 {name=l36 sig_type=std_logic lab=vss}
T {sink from its dump} 1500 940 0 0 0.2 0.2 {}
T {DUMPS} 120 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1220 0 0 {name=M10 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 220 1190 220 1170 {lab=source_dump}
C {lab_pin.sym} 220 1170 0 1 {name=l37 sig_type=std_logic lab=source_dump}
N 180 1220 140 1220 {lab=source_dump}
C {lab_pin.sym} 140 1220 0 0 {name=l38 sig_type=std_logic lab=source_dump}
N 220 1250 220 1270 {lab=vss}
C {lab_pin.sym} 220 1270 0 1 {name=l39 sig_type=std_logic lab=vss}
N 220 1220 330 1220 {lab=vss}
C {lab_pin.sym} 330 1220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {diode near V_L, where the charge phase starts} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1220 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 640 1190 640 1170 {lab=vdda}
C {lab_pin.sym} 640 1170 0 1 {name=l41 sig_type=std_logic lab=vdda}
N 600 1220 560 1220 {lab=pgate}
C {lab_pin.sym} 560 1220 0 0 {name=l42 sig_type=std_logic lab=pgate}
N 640 1250 640 1270 {lab=sink_dump}
C {lab_pin.sym} 640 1270 0 1 {name=l43 sig_type=std_logic lab=sink_dump}
N 640 1220 750 1220 {lab=vss}
C {lab_pin.sym} 750 1220 0 1 {name=l44 sig_type=std_logic lab=vss}
T {follower about one VGS under pgate, near V_H where discharge starts} 660 1280 0 0 0.2 0.2 {}
T {PRECHARGE SWITCH} 120 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1560 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 1530 220 1510 {lab=cap}
C {lab_pin.sym} 220 1510 0 1 {name=l45 sig_type=std_logic lab=cap}
N 180 1560 140 1560 {lab=run_n}
C {lab_pin.sym} 140 1560 0 0 {name=l46 sig_type=std_logic lab=run_n}
N 220 1590 220 1610 {lab=vl}
C {lab_pin.sym} 220 1610 0 1 {name=l47 sig_type=std_logic lab=vl}
N 220 1560 330 1560 {lab=vss}
C {lab_pin.sym} 330 1560 0 1 {name=l48 sig_type=std_logic lab=vss}
T {closed for all of run low} 240 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1560 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 1530 640 1510 {lab=cap}
C {lab_pin.sym} 640 1510 0 1 {name=l49 sig_type=std_logic lab=cap}
N 600 1560 560 1560 {lab=run}
C {lab_pin.sym} 560 1560 0 0 {name=l50 sig_type=std_logic lab=run}
N 640 1590 640 1610 {lab=vl}
C {lab_pin.sym} 640 1610 0 1 {name=l51 sig_type=std_logic lab=vl}
N 640 1560 750 1560 {lab=vdda}
C {lab_pin.sym} 750 1560 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {complementary half} 660 1620 0 0 0.2 0.2 {}
T {SWITCH DRIVE} 120 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1900 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 1870 220 1850 {lab=vdda}
C {lab_pin.sym} 220 1850 0 1 {name=l53 sig_type=std_logic lab=vdda}
N 180 1900 140 1900 {lab=run}
C {lab_pin.sym} 140 1900 0 0 {name=l54 sig_type=std_logic lab=run}
N 220 1930 220 1950 {lab=run_n}
C {lab_pin.sym} 220 1950 0 1 {name=l55 sig_type=std_logic lab=run_n}
N 220 1900 330 1900 {lab=vdda}
C {lab_pin.sym} 330 1900 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {run inverter} 240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1900 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 1870 640 1850 {lab=run_n}
C {lab_pin.sym} 640 1850 0 1 {name=l57 sig_type=std_logic lab=run_n}
N 600 1900 560 1900 {lab=run}
C {lab_pin.sym} 560 1900 0 0 {name=l58 sig_type=std_logic lab=run}
N 640 1930 640 1950 {lab=vss}
C {lab_pin.sym} 640 1950 0 1 {name=l59 sig_type=std_logic lab=vss}
N 640 1900 750 1900 {lab=vss}
C {lab_pin.sym} 750 1900 0 1 {name=l60 sig_type=std_logic lab=vss}
T {run inverter} 660 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1900 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1060 1870 1060 1850 {lab=vdda}
C {lab_pin.sym} 1060 1850 0 1 {name=l61 sig_type=std_logic lab=vdda}
N 1020 1900 980 1900 {lab=q}
C {lab_pin.sym} 980 1900 0 0 {name=l62 sig_type=std_logic lab=q}
N 1060 1930 1060 1950 {lab=charge_n}
C {lab_pin.sym} 1060 1950 0 1 {name=l63 sig_type=std_logic lab=charge_n}
N 1060 1900 1170 1900 {lab=vdda}
C {lab_pin.sym} 1170 1900 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {nand of q and run} 1080 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1900 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1480 1870 1480 1850 {lab=vdda}
C {lab_pin.sym} 1480 1850 0 1 {name=l65 sig_type=std_logic lab=vdda}
N 1440 1900 1400 1900 {lab=run}
C {lab_pin.sym} 1400 1900 0 0 {name=l66 sig_type=std_logic lab=run}
N 1480 1930 1480 1950 {lab=charge_n}
C {lab_pin.sym} 1480 1950 0 1 {name=l67 sig_type=std_logic lab=charge_n}
N 1480 1900 1590 1900 {lab=vdda}
C {lab_pin.sym} 1590 1900 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {nand of q and run} 1500 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2160 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 2130 220 2110 {lab=charge_n}
C {lab_pin.sym} 220 2110 0 1 {name=l69 sig_type=std_logic lab=charge_n}
N 180 2160 140 2160 {lab=q}
C {lab_pin.sym} 140 2160 0 0 {name=l70 sig_type=std_logic lab=q}
N 220 2190 220 2210 {lab=stack1}
C {lab_pin.sym} 220 2210 0 1 {name=l71 sig_type=std_logic lab=stack1}
N 220 2160 330 2160 {lab=vss}
C {lab_pin.sym} 330 2160 0 1 {name=l72 sig_type=std_logic lab=vss}
T {two in series, so twice the width} 240 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2160 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 2130 640 2110 {lab=stack1}
C {lab_pin.sym} 640 2110 0 1 {name=l73 sig_type=std_logic lab=stack1}
N 600 2160 560 2160 {lab=run}
C {lab_pin.sym} 560 2160 0 0 {name=l74 sig_type=std_logic lab=run}
N 640 2190 640 2210 {lab=vss}
C {lab_pin.sym} 640 2210 0 1 {name=l75 sig_type=std_logic lab=vss}
N 640 2160 750 2160 {lab=vss}
C {lab_pin.sym} 750 2160 0 1 {name=l76 sig_type=std_logic lab=vss}
T {series with M18} 660 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2160 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1060 2130 1060 2110 {lab=vdda}
C {lab_pin.sym} 1060 2110 0 1 {name=l77 sig_type=std_logic lab=vdda}
N 1020 2160 980 2160 {lab=charge_n}
C {lab_pin.sym} 980 2160 0 0 {name=l78 sig_type=std_logic lab=charge_n}
N 1060 2190 1060 2210 {lab=charge}
C {lab_pin.sym} 1060 2210 0 1 {name=l79 sig_type=std_logic lab=charge}
N 1060 2160 1170 2160 {lab=vdda}
C {lab_pin.sym} 1170 2160 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {inverter} 1080 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2160 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 1480 2130 1480 2110 {lab=charge}
C {lab_pin.sym} 1480 2110 0 1 {name=l81 sig_type=std_logic lab=charge}
N 1440 2160 1400 2160 {lab=charge_n}
C {lab_pin.sym} 1400 2160 0 0 {name=l82 sig_type=std_logic lab=charge_n}
N 1480 2190 1480 2210 {lab=vss}
C {lab_pin.sym} 1480 2210 0 1 {name=l83 sig_type=std_logic lab=vss}
N 1480 2160 1590 2160 {lab=vss}
C {lab_pin.sym} 1590 2160 0 1 {name=l84 sig_type=std_logic lab=vss}
T {inverter} 1500 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2420 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 2390 220 2370 {lab=vdda}
C {lab_pin.sym} 220 2370 0 1 {name=l85 sig_type=std_logic lab=vdda}
N 180 2420 140 2420 {lab=qb}
C {lab_pin.sym} 140 2420 0 0 {name=l86 sig_type=std_logic lab=qb}
N 220 2450 220 2470 {lab=discharge_n}
C {lab_pin.sym} 220 2470 0 1 {name=l87 sig_type=std_logic lab=discharge_n}
N 220 2420 330 2420 {lab=vdda}
C {lab_pin.sym} 330 2420 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {nand of qb and run} 240 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2420 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 2390 640 2370 {lab=vdda}
C {lab_pin.sym} 640 2370 0 1 {name=l89 sig_type=std_logic lab=vdda}
N 600 2420 560 2420 {lab=run}
C {lab_pin.sym} 560 2420 0 0 {name=l90 sig_type=std_logic lab=run}
N 640 2450 640 2470 {lab=discharge_n}
C {lab_pin.sym} 640 2470 0 1 {name=l91 sig_type=std_logic lab=discharge_n}
N 640 2420 750 2420 {lab=vdda}
C {lab_pin.sym} 750 2420 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {nand of qb and run} 660 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2420 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1060 2390 1060 2370 {lab=discharge_n}
C {lab_pin.sym} 1060 2370 0 1 {name=l93 sig_type=std_logic lab=discharge_n}
N 1020 2420 980 2420 {lab=qb}
C {lab_pin.sym} 980 2420 0 0 {name=l94 sig_type=std_logic lab=qb}
N 1060 2450 1060 2470 {lab=stack2}
C {lab_pin.sym} 1060 2470 0 1 {name=l95 sig_type=std_logic lab=stack2}
N 1060 2420 1170 2420 {lab=vss}
C {lab_pin.sym} 1170 2420 0 1 {name=l96 sig_type=std_logic lab=vss}
T {two in series, so twice the width} 1080 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2420 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1480 2390 1480 2370 {lab=stack2}
C {lab_pin.sym} 1480 2370 0 1 {name=l97 sig_type=std_logic lab=stack2}
N 1440 2420 1400 2420 {lab=run}
C {lab_pin.sym} 1400 2420 0 0 {name=l98 sig_type=std_logic lab=run}
N 1480 2450 1480 2470 {lab=vss}
C {lab_pin.sym} 1480 2470 0 1 {name=l99 sig_type=std_logic lab=vss}
N 1480 2420 1590 2420 {lab=vss}
C {lab_pin.sym} 1590 2420 0 1 {name=l100 sig_type=std_logic lab=vss}
T {series with M24} 1500 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2680 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 2650 220 2630 {lab=vdda}
C {lab_pin.sym} 220 2630 0 1 {name=l101 sig_type=std_logic lab=vdda}
N 180 2680 140 2680 {lab=discharge_n}
C {lab_pin.sym} 140 2680 0 0 {name=l102 sig_type=std_logic lab=discharge_n}
N 220 2710 220 2730 {lab=discharge}
C {lab_pin.sym} 220 2730 0 1 {name=l103 sig_type=std_logic lab=discharge}
N 220 2680 330 2680 {lab=vdda}
C {lab_pin.sym} 330 2680 0 1 {name=l104 sig_type=std_logic lab=vdda}
T {inverter} 240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2680 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 2650 640 2630 {lab=discharge}
C {lab_pin.sym} 640 2630 0 1 {name=l105 sig_type=std_logic lab=discharge}
N 600 2680 560 2680 {lab=discharge_n}
C {lab_pin.sym} 560 2680 0 0 {name=l106 sig_type=std_logic lab=discharge_n}
N 640 2710 640 2730 {lab=vss}
C {lab_pin.sym} 640 2730 0 1 {name=l107 sig_type=std_logic lab=vss}
N 640 2680 750 2680 {lab=vss}
C {lab_pin.sym} 750 2680 0 1 {name=l108 sig_type=std_logic lab=vss}
T {inverter} 660 2740 0 0 0.2 0.2 {}
T {WIRE LOADS} 120 2860 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 3020 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2990 0 1 {name=l109 sig_type=std_logic lab=iin}
C {lab_pin.sym} 200 3050 0 1 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 240 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 3020 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 2990 0 1 {name=l111 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 3050 0 1 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire load} 660 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3020 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 2990 0 1 {name=l113 sig_type=std_logic lab=source}
C {lab_pin.sym} 1040 3050 0 1 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load} 1080 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 3020 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 2990 0 1 {name=l115 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1460 3050 0 1 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3280 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 3250 0 1 {name=l117 sig_type=std_logic lab=source_dump}
C {lab_pin.sym} 200 3310 0 1 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load} 240 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 3280 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 3250 0 1 {name=l119 sig_type=std_logic lab=sink_dump}
C {lab_pin.sym} 620 3310 0 1 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 660 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3280 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 3250 0 1 {name=l121 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 1040 3310 0 1 {name=l122 sig_type=std_logic lab=vss}
T {estimated wire load} 1080 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 3280 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1460 3250 0 1 {name=l123 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1460 3310 0 1 {name=l124 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3540 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 3510 0 1 {name=l125 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 200 3570 0 1 {name=l126 sig_type=std_logic lab=vss}
T {estimated wire load} 240 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 3540 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 3510 0 1 {name=l127 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 620 3570 0 1 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire load} 660 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3540 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 3510 0 1 {name=l129 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1040 3570 0 1 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire load} 1080 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 3540 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 3510 0 1 {name=l131 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1460 3570 0 1 {name=l132 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3800 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 3770 0 1 {name=l133 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 200 3830 0 1 {name=l134 sig_type=std_logic lab=vss}
T {estimated wire load} 240 3840 0 0 0.2 0.2 {}
