v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -860 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -820 0 0 {name=p_ip lab=ip}
C {opin.sym} -400 -780 0 0 {name=p_iref_a lab=iref_a}
C {opin.sym} -400 -740 0 0 {name=p_iref_b lab=iref_b}
C {opin.sym} -400 -700 0 0 {name=p_vh lab=vh}
C {opin.sym} -400 -660 0 0 {name=p_vl lab=vl}
T {CORE BRANCH A} -40 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 -680 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -650 0 0 {name=l2 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 -620 2 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -650 2 0 {name=l4 sig_type=std_logic lab=vdda}
T {0.5 uA, same density as the pbias unit} 70 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -470 0 0 {name=MPC1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 20 -500 2 0 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 -470 0 0 {name=l6 sig_type=std_logic lab=prc}
C {lab_pin.sym} 20 -440 2 0 {name=l7 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 -470 2 0 {name=l8 sig_type=std_logic lab=vdda}
T {cascode, W/L 2} 70 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -290 0 0 {name=MLS l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -320 2 0 {name=l9 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 -290 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -260 2 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -290 2 0 {name=l12 sig_type=std_logic lab=nc}
T {triode level shift for the NMOS cascode gate} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -110 0 0 {name=MN1C l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 20 -140 2 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -110 0 0 {name=l14 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 -80 2 0 {name=l15 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 -110 2 0 {name=l16 sig_type=std_logic lab=vss}
T {NMOS cascode, long for gain} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 70 0 0 {name=MN1 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 20 40 2 0 {name=l17 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 70 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 100 2 0 {name=l19 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 70 2 0 {name=l20 sig_type=std_logic lab=vss}
T {weak inversion, long for a low pair offset} 70 50 0 0 0.2 0.2 {}
T {CORE BRANCH B} 660 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -650 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 720 -680 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 -650 0 0 {name=l22 sig_type=std_logic lab=pr}
C {lab_pin.sym} 720 -620 2 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 720 -650 2 0 {name=l24 sig_type=std_logic lab=vdda}
T {matches MP1} 770 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -470 0 0 {name=MPC2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 720 -500 2 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 -470 0 0 {name=l26 sig_type=std_logic lab=prc}
C {lab_pin.sym} 720 -440 2 0 {name=l27 sig_type=std_logic lab=pr}
C {lab_pin.sym} 720 -470 2 0 {name=l28 sig_type=std_logic lab=vdda}
T {matches MPC1} 770 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -290 0 0 {name=RC w=0.5u l=1200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -320 0 0 {name=l29 sig_type=std_logic lab=pr}
C {lab_pin.sym} 700 -260 2 0 {name=l30 sig_type=std_logic lab=prc}
T {617 k, 0.3 V of cascode bias at 0.5 uA} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -110 0 0 {name=MN2C l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 720 -140 2 0 {name=l31 sig_type=std_logic lab=prc}
C {lab_pin.sym} 680 -110 0 0 {name=l32 sig_type=std_logic lab=nc}
C {lab_pin.sym} 720 -80 2 0 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 720 -110 2 0 {name=l34 sig_type=std_logic lab=vss}
T {matches MN1C} 770 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 70 0 0 {name=MN2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 720 40 2 0 {name=l35 sig_type=std_logic lab=m2}
C {lab_pin.sym} 680 70 0 0 {name=l36 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 100 2 0 {name=l37 sig_type=std_logic lab=r}
C {lab_pin.sym} 720 70 2 0 {name=l38 sig_type=std_logic lab=vss}
T {matches MN1} 770 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 250 0 0 {name=R1 w=0.5u l=2417u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 220 0 0 {name=l39 sig_type=std_logic lab=r}
C {lab_pin.sym} 700 280 2 0 {name=l40 sig_type=std_logic lab=vss}
T {1.24 M, VBE over R gives 0.47 uA at 37 C} 770 230 0 0 0.2 0.2 {}
T {PTAT SHARE} 1360 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -650 0 0 {name=MNP l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=10.6u pd=10.6u}
C {lab_pin.sym} 1420 -680 2 0 {name=l41 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1380 -650 0 0 {name=l42 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1420 -620 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -650 2 0 {name=l44 sig_type=std_logic lab=vss}
T {ip receiver, 0.27 uA} 1470 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -470 0 0 {name=MNSA l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1420 -500 2 0 {name=l45 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1380 -470 0 0 {name=l46 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1420 -440 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -470 2 0 {name=l48 sig_type=std_logic lab=vss}
T {1/5 of ip, drawn from branch A below its cascode} 1470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -290 0 0 {name=MNSB l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1420 -320 2 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 -290 0 0 {name=l50 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1420 -260 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -290 2 0 {name=l52 sig_type=std_logic lab=vss}
T {equal sink in branch B, so MN1 and MN2 carry the same current} 1470 -310 0 0 0.2 0.2 {}
T {OUTPUTS} 2060 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -650 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 2120 -680 2 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 -650 0 0 {name=l54 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2120 -620 2 0 {name=l55 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 -650 2 0 {name=l56 sig_type=std_logic lab=vdda}
T {iref_a, 2x core} 2170 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -470 0 0 {name=MPC3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 2120 -500 2 0 {name=l57 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2080 -470 0 0 {name=l58 sig_type=std_logic lab=prc}
C {lab_pin.sym} 2120 -440 2 0 {name=l59 sig_type=std_logic lab=iref_a}
C {lab_pin.sym} 2120 -470 2 0 {name=l60 sig_type=std_logic lab=vdda}
T {cascode} 2170 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -290 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 2120 -320 2 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 -290 0 0 {name=l62 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2120 -260 2 0 {name=l63 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2120 -290 2 0 {name=l64 sig_type=std_logic lab=vdda}
T {iref_b, 2x core} 2170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -110 0 0 {name=MPC4 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 2120 -140 2 0 {name=l65 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2080 -110 0 0 {name=l66 sig_type=std_logic lab=prc}
C {lab_pin.sym} 2120 -80 2 0 {name=l67 sig_type=std_logic lab=iref_b}
C {lab_pin.sym} 2120 -110 2 0 {name=l68 sig_type=std_logic lab=vdda}
T {cascode} 2170 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 70 0 0 {name=MP5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 2120 40 2 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 70 0 0 {name=l70 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2120 100 2 0 {name=l71 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2120 70 2 0 {name=l72 sig_type=std_logic lab=vdda}
T {ladder, 4x core, 2 uA} 2170 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 250 0 0 {name=MPC5 l=4u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.6p ad=9.6p ps=64.6u pd=64.6u}
C {lab_pin.sym} 2120 220 2 0 {name=l73 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2080 250 0 0 {name=l74 sig_type=std_logic lab=prc}
C {lab_pin.sym} 2120 280 2 0 {name=l75 sig_type=std_logic lab=vh}
C {lab_pin.sym} 2120 250 2 0 {name=l76 sig_type=std_logic lab=vdda}
T {cascode} 2170 230 0 0 0.2 0.2 {}
T {LADDER} 2760 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2800 -650 0 0 {name=RH w=0.5u l=794.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -680 0 0 {name=l77 sig_type=std_logic lab=vh}
C {lab_pin.sym} 2800 -620 2 0 {name=l78 sig_type=std_logic lab=vl}
T {408 k, 0.8 V window at 2 uA} 2870 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -470 0 0 {name=RL w=0.5u l=496.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -500 0 0 {name=l79 sig_type=std_logic lab=vl}
C {lab_pin.sym} 2800 -440 2 0 {name=l80 sig_type=std_logic lab=vss}
T {255 k, vl at 0.5 V} 2870 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -290 0 0 {name=CH model=cap_cmim w=39u l=39u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -320 0 0 {name=l81 sig_type=std_logic lab=vh}
C {lab_pin.sym} 2800 -260 2 0 {name=l82 sig_type=std_logic lab=vss}
T {2.3 pF, 2.06 pF at cap bcs (-10 %)} 2870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -110 0 0 {name=CL model=cap_cmim w=39u l=39u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -140 0 0 {name=l83 sig_type=std_logic lab=vl}
C {lab_pin.sym} 2800 -80 2 0 {name=l84 sig_type=std_logic lab=vss}
T {2.3 pF, 2.06 pF at cap bcs (-10 %)} 2870 -130 0 0 0.2 0.2 {}
T {START-UP} 3460 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -650 0 0 {name=MPX l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 3520 -680 2 0 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3480 -650 0 0 {name=l86 sig_type=std_logic lab=pr}
C {lab_pin.sym} 3520 -620 2 0 {name=l87 sig_type=std_logic lab=x}
C {lab_pin.sym} 3520 -650 2 0 {name=l88 sig_type=std_logic lab=vdda}
T {0.25 uA copy, lifts x once the core runs} 3570 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -470 0 0 {name=MNX l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 3520 -500 2 0 {name=l89 sig_type=std_logic lab=x}
C {lab_pin.sym} 3480 -470 0 0 {name=l90 sig_type=std_logic lab=ip}
C {lab_pin.sym} 3520 -440 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 -470 2 0 {name=l92 sig_type=std_logic lab=vss}
T {25 nA from ip, pulls x low while the core is off} 3570 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -290 0 0 {name=MPJ l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 3520 -320 2 0 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3480 -290 0 0 {name=l94 sig_type=std_logic lab=x}
C {lab_pin.sym} 3520 -260 2 0 {name=l95 sig_type=std_logic lab=nc}
C {lab_pin.sym} 3520 -290 2 0 {name=l96 sig_type=std_logic lab=vdda}
T {kick into branch A, off when x is high} 3570 -310 0 0 0.2 0.2 {}
T {BIPOLAR UNITS} -40 350 0 0 0.4 0.4 {}
T {8 units on q1 at 59 nA each. Low current density lowers VBE, which raises the CTAT slope.} -40 400 0 0 0.2 0.2 {}
T {selft=0 because self-heating is under 8 mK here and selft=1 stalls at zero current.} -40 425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 540 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 510 2 0 {name=l97 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 540 0 0 {name=l98 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 570 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 540 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 540 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 510 2 0 {name=l101 sig_type=std_logic lab=q1}
C {lab_pin.sym} 140 540 0 0 {name=l102 sig_type=std_logic lab=q1}
C {lab_pin.sym} 180 570 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 540 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 540 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 510 2 0 {name=l105 sig_type=std_logic lab=q1}
C {lab_pin.sym} 300 540 0 0 {name=l106 sig_type=std_logic lab=q1}
C {lab_pin.sym} 340 570 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 540 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 540 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 510 2 0 {name=l109 sig_type=std_logic lab=q1}
C {lab_pin.sym} 460 540 0 0 {name=l110 sig_type=std_logic lab=q1}
C {lab_pin.sym} 500 570 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 540 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 650 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 620 2 0 {name=l113 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 650 0 0 {name=l114 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 680 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 650 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 650 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 620 2 0 {name=l117 sig_type=std_logic lab=q1}
C {lab_pin.sym} 140 650 0 0 {name=l118 sig_type=std_logic lab=q1}
C {lab_pin.sym} 180 680 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 650 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 650 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 620 2 0 {name=l121 sig_type=std_logic lab=q1}
C {lab_pin.sym} 300 650 0 0 {name=l122 sig_type=std_logic lab=q1}
C {lab_pin.sym} 340 680 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 650 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 650 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 620 2 0 {name=l125 sig_type=std_logic lab=q1}
C {lab_pin.sym} 460 650 0 0 {name=l126 sig_type=std_logic lab=q1}
C {lab_pin.sym} 500 680 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 650 2 0 {name=l128 sig_type=std_logic lab=vss}
T {WIRE LOAD ESTIMATES} 800 350 0 0 0.4 0.4 {}
T {Estimated routing capacitance of each internal net, removed once the cell is drawn} 800 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 540 0 0 {name=CW_a model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=l129 sig_type=std_logic lab=a}
C {lab_pin.sym} 840 570 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 540 0 0 {name=CW_nc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 510 0 0 {name=l131 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1040 570 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 540 0 0 {name=CW_pr model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 510 0 0 {name=l133 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1240 570 2 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 540 0 0 {name=CW_prc model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 510 0 0 {name=l135 sig_type=std_logic lab=prc}
C {lab_pin.sym} 1440 570 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 650 0 0 {name=CW_q1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 620 0 0 {name=l137 sig_type=std_logic lab=q1}
C {lab_pin.sym} 840 680 2 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 650 0 0 {name=CW_r model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 620 0 0 {name=l139 sig_type=std_logic lab=r}
C {lab_pin.sym} 1040 680 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 650 0 0 {name=CW_m1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 620 0 0 {name=l141 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1240 680 2 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 650 0 0 {name=CW_m2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 620 0 0 {name=l143 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1440 680 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 760 0 0 {name=CW_s1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 730 0 0 {name=l145 sig_type=std_logic lab=s1}
C {lab_pin.sym} 840 790 2 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 760 0 0 {name=CW_s2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 730 0 0 {name=l147 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1040 790 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 760 0 0 {name=CW_s3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 730 0 0 {name=l149 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1240 790 2 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 760 0 0 {name=CW_s4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 730 0 0 {name=l151 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1440 790 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 870 0 0 {name=CW_s5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 840 0 0 {name=l153 sig_type=std_logic lab=s5}
C {lab_pin.sym} 840 900 2 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 870 0 0 {name=CW_x model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 840 0 0 {name=l155 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 900 2 0 {name=l156 sig_type=std_logic lab=vss}
