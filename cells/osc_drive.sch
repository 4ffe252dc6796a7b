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
C {sg13g2_pr/sg13_hv_pmos.sym} 200 620 0 0 {name=M5 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 220 590 220 570 {lab=vdda}
C {lab_pin.sym} 220 570 0 1 {name=l17 sig_type=std_logic lab=vdda}
N 180 620 140 620 {lab=pgate}
C {lab_pin.sym} 140 620 0 0 {name=l18 sig_type=std_logic lab=pgate}
N 220 650 220 670 {lab=source}
C {lab_pin.sym} 220 670 0 1 {name=l19 sig_type=std_logic lab=source}
N 220 620 330 620 {lab=vdda}
C {lab_pin.sym} 330 620 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {1:1 source, matched to M4} 240 680 0 0 0.2 0.2 {}
T {STEERING SWITCHES, GATES STRAIGHT FROM THE LATCH} 120 900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1060 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 1030 220 1010 {lab=source_sw}
C {lab_pin.sym} 220 1010 0 1 {name=l21 sig_type=std_logic lab=source_sw}
N 180 1060 140 1060 {lab=q}
C {lab_pin.sym} 140 1060 0 0 {name=l22 sig_type=std_logic lab=q}
N 220 1090 220 1110 {lab=cap}
C {lab_pin.sym} 220 1110 0 1 {name=l23 sig_type=std_logic lab=cap}
N 220 1060 330 1060 {lab=vss}
C {lab_pin.sym} 330 1060 0 1 {name=l24 sig_type=std_logic lab=vss}
T {source into cap while q is high, gate at vdda against a cap below 1.5 V} 240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1060 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 1030 640 1010 {lab=source}
C {lab_pin.sym} 640 1010 0 1 {name=l25 sig_type=std_logic lab=source}
N 600 1060 560 1060 {lab=qb}
C {lab_pin.sym} 560 1060 0 0 {name=l26 sig_type=std_logic lab=qb}
N 640 1090 640 1110 {lab=source_dump}
C {lab_pin.sym} 640 1110 0 1 {name=l27 sig_type=std_logic lab=source_dump}
N 640 1060 750 1060 {lab=vss}
C {lab_pin.sym} 750 1060 0 1 {name=l28 sig_type=std_logic lab=vss}
T {source to its dump while qb is high, matched to M6} 660 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1060 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1060 1030 1060 1010 {lab=cap}
C {lab_pin.sym} 1060 1010 0 1 {name=l29 sig_type=std_logic lab=cap}
N 1020 1060 980 1060 {lab=qb}
C {lab_pin.sym} 980 1060 0 0 {name=l30 sig_type=std_logic lab=qb}
N 1060 1090 1060 1110 {lab=sink_sw}
C {lab_pin.sym} 1060 1110 0 1 {name=l31 sig_type=std_logic lab=sink_sw}
N 1060 1060 1170 1060 {lab=vss}
C {lab_pin.sym} 1170 1060 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cap into the sink while qb is high} 1080 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1060 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 1480 1030 1480 1010 {lab=sink_dump}
C {lab_pin.sym} 1480 1010 0 1 {name=l33 sig_type=std_logic lab=sink_dump}
N 1440 1060 1400 1060 {lab=q}
C {lab_pin.sym} 1400 1060 0 0 {name=l34 sig_type=std_logic lab=q}
N 1480 1090 1480 1110 {lab=sink}
C {lab_pin.sym} 1480 1110 0 1 {name=l35 sig_type=std_logic lab=sink}
N 1480 1060 1590 1060 {lab=vss}
C {lab_pin.sym} 1590 1060 0 1 {name=l36 sig_type=std_logic lab=vss}
T {sink from its dump while q is high, matched to M8} 1500 1120 0 0 0.2 0.2 {}
T {RUN GATING, OFF THE DECISION PATH} 120 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 1470 220 1450 {lab=source}
C {lab_pin.sym} 220 1450 0 1 {name=l37 sig_type=std_logic lab=source}
N 180 1500 140 1500 {lab=run}
C {lab_pin.sym} 140 1500 0 0 {name=l38 sig_type=std_logic lab=run}
N 220 1530 220 1550 {lab=source_sw}
C {lab_pin.sym} 220 1550 0 1 {name=l39 sig_type=std_logic lab=source_sw}
N 220 1500 330 1500 {lab=vss}
C {lab_pin.sym} 330 1500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {opens the source path for all of run low; on through a conversion, so its 1 uA drop is a few mV and its diffusion a few fF on the source node} 240 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1500 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 1470 640 1450 {lab=sink_sw}
C {lab_pin.sym} 640 1450 0 1 {name=l41 sig_type=std_logic lab=sink_sw}
N 600 1500 560 1500 {lab=run}
C {lab_pin.sym} 560 1500 0 0 {name=l42 sig_type=std_logic lab=run}
N 640 1530 640 1550 {lab=sink}
C {lab_pin.sym} 640 1550 0 1 {name=l43 sig_type=std_logic lab=sink}
N 640 1500 750 1500 {lab=vss}
C {lab_pin.sym} 750 1500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {opens the sink path for all of run low; sized as M16} 660 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1500 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 1060 1470 1060 1450 {lab=source}
C {lab_pin.sym} 1060 1450 0 1 {name=l45 sig_type=std_logic lab=source}
N 1020 1500 980 1500 {lab=run_n}
C {lab_pin.sym} 980 1500 0 0 {name=l46 sig_type=std_logic lab=run_n}
N 1060 1530 1060 1550 {lab=source_dump}
C {lab_pin.sym} 1060 1550 0 1 {name=l47 sig_type=std_logic lab=source_dump}
N 1060 1500 1170 1500 {lab=vss}
C {lab_pin.sym} 1170 1500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {source to its dump for all of run low, whatever the latch holds; narrowest, as it only carries 1 uA while idle} 1080 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1500 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 1480 1470 1480 1450 {lab=sink_dump}
C {lab_pin.sym} 1480 1450 0 1 {name=l49 sig_type=std_logic lab=sink_dump}
N 1440 1500 1400 1500 {lab=run_n}
C {lab_pin.sym} 1400 1500 0 0 {name=l50 sig_type=std_logic lab=run_n}
N 1480 1530 1480 1550 {lab=sink_sw}
C {lab_pin.sym} 1480 1550 0 1 {name=l51 sig_type=std_logic lab=sink_sw}
N 1480 1500 1590 1500 {lab=vss}
C {lab_pin.sym} 1590 1500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {ties sink_sw to the dump for all of run low, so no node floats between two open switches at the idle operating point; sink keeps its dump through M9, since the latch holds q high while idle; sized as M18} 1500 1560 0 0 0.2 0.2 {}
T {DUMPS} 120 1780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1940 0 0 {name=M10 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 220 1910 220 1890 {lab=source_dump}
C {lab_pin.sym} 220 1890 0 1 {name=l53 sig_type=std_logic lab=source_dump}
N 180 1940 140 1940 {lab=source_dump}
C {lab_pin.sym} 140 1940 0 0 {name=l54 sig_type=std_logic lab=source_dump}
N 220 1970 220 1990 {lab=vss}
C {lab_pin.sym} 220 1990 0 1 {name=l55 sig_type=std_logic lab=vss}
N 220 1940 330 1940 {lab=vss}
C {lab_pin.sym} 330 1940 0 1 {name=l56 sig_type=std_logic lab=vss}
T {diode near V_L, where the charge phase starts} 240 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1940 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
N 640 1910 640 1890 {lab=vdda}
C {lab_pin.sym} 640 1890 0 1 {name=l57 sig_type=std_logic lab=vdda}
N 600 1940 560 1940 {lab=pgate}
C {lab_pin.sym} 560 1940 0 0 {name=l58 sig_type=std_logic lab=pgate}
N 640 1970 640 1990 {lab=sink_dump}
C {lab_pin.sym} 640 1990 0 1 {name=l59 sig_type=std_logic lab=sink_dump}
N 640 1940 750 1940 {lab=vss}
C {lab_pin.sym} 750 1940 0 1 {name=l60 sig_type=std_logic lab=vss}
T {follower about one VGS under pgate, near V_H where discharge starts} 660 2000 0 0 0.2 0.2 {}
T {PRECHARGE SWITCH} 120 2220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2380 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 2350 220 2330 {lab=cap}
C {lab_pin.sym} 220 2330 0 1 {name=l61 sig_type=std_logic lab=cap}
N 180 2380 140 2380 {lab=run_n}
C {lab_pin.sym} 140 2380 0 0 {name=l62 sig_type=std_logic lab=run_n}
N 220 2410 220 2430 {lab=vl}
C {lab_pin.sym} 220 2430 0 1 {name=l63 sig_type=std_logic lab=vl}
N 220 2380 330 2380 {lab=vss}
C {lab_pin.sym} 330 2380 0 1 {name=l64 sig_type=std_logic lab=vss}
T {closed for all of run low} 240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2380 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 640 2350 640 2330 {lab=cap}
C {lab_pin.sym} 640 2330 0 1 {name=l65 sig_type=std_logic lab=cap}
N 600 2380 560 2380 {lab=run}
C {lab_pin.sym} 560 2380 0 0 {name=l66 sig_type=std_logic lab=run}
N 640 2410 640 2430 {lab=vl}
C {lab_pin.sym} 640 2430 0 1 {name=l67 sig_type=std_logic lab=vl}
N 640 2380 750 2380 {lab=vdda}
C {lab_pin.sym} 750 2380 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {complementary half} 660 2440 0 0 0.2 0.2 {}
T {RUN INVERTER} 120 2660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2820 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
N 220 2790 220 2770 {lab=vdda}
C {lab_pin.sym} 220 2770 0 1 {name=l69 sig_type=std_logic lab=vdda}
N 180 2820 140 2820 {lab=run}
C {lab_pin.sym} 140 2820 0 0 {name=l70 sig_type=std_logic lab=run}
N 220 2850 220 2870 {lab=run_n}
C {lab_pin.sym} 220 2870 0 1 {name=l71 sig_type=std_logic lab=run_n}
N 220 2820 330 2820 {lab=vdda}
C {lab_pin.sym} 330 2820 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {run inverter, switches only at start and end of a conversion} 240 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2820 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
N 640 2790 640 2770 {lab=run_n}
C {lab_pin.sym} 640 2770 0 1 {name=l73 sig_type=std_logic lab=run_n}
N 600 2820 560 2820 {lab=run}
C {lab_pin.sym} 560 2820 0 0 {name=l74 sig_type=std_logic lab=run}
N 640 2850 640 2870 {lab=vss}
C {lab_pin.sym} 640 2870 0 1 {name=l75 sig_type=std_logic lab=vss}
N 640 2820 750 2820 {lab=vss}
C {lab_pin.sym} 750 2820 0 1 {name=l76 sig_type=std_logic lab=vss}
T {run inverter} 660 2880 0 0 0.2 0.2 {}
T {WIRE LOADS} 120 3100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 3260 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 3230 0 1 {name=l77 sig_type=std_logic lab=iin}
C {lab_pin.sym} 200 3290 0 1 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 240 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 3260 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 3230 0 1 {name=l79 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 3290 0 1 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 660 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3260 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 3230 0 1 {name=l81 sig_type=std_logic lab=source}
C {lab_pin.sym} 1040 3290 0 1 {name=l82 sig_type=std_logic lab=vss}
T {estimated wire load} 1080 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 3260 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 3230 0 1 {name=l83 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1460 3290 0 1 {name=l84 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3520 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 3490 0 1 {name=l85 sig_type=std_logic lab=source_dump}
C {lab_pin.sym} 200 3550 0 1 {name=l86 sig_type=std_logic lab=vss}
T {estimated wire load} 240 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 3520 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 3490 0 1 {name=l87 sig_type=std_logic lab=sink_dump}
C {lab_pin.sym} 620 3550 0 1 {name=l88 sig_type=std_logic lab=vss}
T {estimated wire load} 660 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3520 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 3490 0 1 {name=l89 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 1040 3550 0 1 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 1080 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 3520 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 3490 0 1 {name=l91 sig_type=std_logic lab=source_sw}
C {lab_pin.sym} 1460 3550 0 1 {name=l92 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3780 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 3750 0 1 {name=l93 sig_type=std_logic lab=sink_sw}
C {lab_pin.sym} 200 3810 0 1 {name=l94 sig_type=std_logic lab=vss}
T {estimated wire load} 240 3820 0 0 0.2 0.2 {}
