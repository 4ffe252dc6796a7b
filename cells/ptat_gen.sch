v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -860 0 0 {name=p_vss lab=vss}
C {opin.sym} -400 -820 0 0 {name=p_it lab=it}
C {opin.sym} -400 -780 0 0 {name=p_ip lab=ip}
C {opin.sym} -400 -740 0 0 {name=p_pbias lab=pbias}
T {CORE BRANCH A} -40 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MP1 l=10u w=22.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.78p ad=6.78p ps=45.8u pd=45.8u}
C {lab_pin.sym} 20 -680 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -650 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -620 2 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -650 2 0 {name=l4 sig_type=std_logic lab=vdda}
T {1 uA, 10 um long for matching, W holds pbias for the 2 um tails of thr_buf and cmp} 70 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -470 0 0 {name=MPC1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 20 -500 2 0 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 -470 0 0 {name=l6 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 -440 2 0 {name=l7 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 -470 2 0 {name=l8 sig_type=std_logic lab=vdda}
T {cascode, W/L 4 keeps VSG low} 70 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -290 0 0 {name=MLS l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -320 2 0 {name=l9 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 -290 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -260 2 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -290 2 0 {name=l12 sig_type=std_logic lab=nc}
T {triode level shift, about 0.3 V, sets the NMOS cascode gate} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -110 0 0 {name=MN1C l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.6p ad=9.6p ps=64.6u pd=64.6u}
C {lab_pin.sym} 20 -140 2 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -110 0 0 {name=l14 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 -80 2 0 {name=l15 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 -110 2 0 {name=l16 sig_type=std_logic lab=vss}
T {NMOS cascode, long for gain} 70 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 70 0 0 {name=MN1 l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 20 40 2 0 {name=l17 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 70 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 100 2 0 {name=l19 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 70 2 0 {name=l20 sig_type=std_logic lab=vss}
T {weak inversion and long, for a low gds and pair offset} 70 50 0 0 0.2 0.2 {}
T {CORE BRANCH B} 660 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -650 0 0 {name=MP2 l=10u w=22.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.78p ad=6.78p ps=45.8u pd=45.8u}
C {lab_pin.sym} 720 -680 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 -650 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 -620 2 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 720 -650 2 0 {name=l24 sig_type=std_logic lab=vdda}
T {matches MP1} 770 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -470 0 0 {name=MPC2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 720 -500 2 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 -470 0 0 {name=l26 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 720 -440 2 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 -470 2 0 {name=l28 sig_type=std_logic lab=vdda}
T {matches MPC1} 770 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -290 0 0 {name=RC w=0.5u l=800u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -320 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 -260 2 0 {name=l30 sig_type=std_logic lab=pcas}
T {411 k, 0.4 V of cascode bias at 1 uA} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -110 0 0 {name=MN2C l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.6p ad=9.6p ps=64.6u pd=64.6u}
C {lab_pin.sym} 720 -140 2 0 {name=l31 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 680 -110 0 0 {name=l32 sig_type=std_logic lab=nc}
C {lab_pin.sym} 720 -80 2 0 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 720 -110 2 0 {name=l34 sig_type=std_logic lab=vss}
T {matches MN1C} 770 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 70 0 0 {name=MN2 l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 720 40 2 0 {name=l35 sig_type=std_logic lab=m2}
C {lab_pin.sym} 680 70 0 0 {name=l36 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 100 2 0 {name=l37 sig_type=std_logic lab=r}
C {lab_pin.sym} 720 70 2 0 {name=l38 sig_type=std_logic lab=vss}
T {matches MN1} 770 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 250 0 0 {name=R1 w=0.5u l=111.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 220 0 0 {name=l39 sig_type=std_logic lab=r}
C {lab_pin.sym} 700 280 2 0 {name=l40 sig_type=std_logic lab=q2}
T {57.5 k, VT ln 8 gives 1.0 uA at 37 C} 770 230 0 0 0.2 0.2 {}
T {OUTPUTS} 1360 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -650 0 0 {name=MP3 l=10u w=22.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.78p ad=6.78p ps=45.8u pd=45.8u}
C {lab_pin.sym} 1420 -680 2 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 -650 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -620 2 0 {name=l43 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1420 -650 2 0 {name=l44 sig_type=std_logic lab=vdda}
T {I_T copy 1:1} 1470 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -470 0 0 {name=MPC3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=4.8p ps=32.6u pd=32.6u}
C {lab_pin.sym} 1420 -500 2 0 {name=l45 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1380 -470 0 0 {name=l46 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1420 -440 2 0 {name=l47 sig_type=std_logic lab=it}
C {lab_pin.sym} 1420 -470 2 0 {name=l48 sig_type=std_logic lab=vdda}
T {cascode, high output resistance into the oscillator mirror} 1470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -290 0 0 {name=MP4 l=10u w=6.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.815p ad=1.815p ps=12.7u pd=12.7u}
C {lab_pin.sym} 1420 -320 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 -290 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -260 2 0 {name=l51 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1420 -290 2 0 {name=l52 sig_type=std_logic lab=vdda}
T {0.27 uA PTAT share, W trimmed for that current} 1470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -110 0 0 {name=MPC4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1420 -140 2 0 {name=l53 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1380 -110 0 0 {name=l54 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1420 -80 2 0 {name=l55 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1420 -110 2 0 {name=l56 sig_type=std_logic lab=vdda}
T {cascode at the same density as MPC1} 1470 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 70 0 0 {name=CB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 40 0 0 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1400 100 2 0 {name=l58 sig_type=std_logic lab=pbias}
T {1 pF, holds pbias against comparator kickback} 1470 50 0 0 0.2 0.2 {}
T {START-UP} 2060 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -650 0 0 {name=MS0 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2120 -680 2 0 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 -650 0 0 {name=l60 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 -620 2 0 {name=l61 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 -650 2 0 {name=l62 sig_type=std_logic lab=vdda}
T {long diode, limits the pull-up current} 2170 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -470 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2120 -500 2 0 {name=l63 sig_type=std_logic lab=y}
C {lab_pin.sym} 2080 -470 0 0 {name=l64 sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 -440 2 0 {name=l65 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 -470 2 0 {name=l66 sig_type=std_logic lab=vdda}
T {weak pull-up, at most 55 nA (fast_hot, 3.6 V)} 2170 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -290 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2120 -320 2 0 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 2080 -290 0 0 {name=l68 sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 -260 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -290 2 0 {name=l70 sig_type=std_logic lab=vss}
T {pulls x low once a rises} 2170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -110 0 0 {name=MS3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2120 -140 2 0 {name=l71 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2080 -110 0 0 {name=l72 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 -80 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -110 2 0 {name=l74 sig_type=std_logic lab=vss}
T {kick into the PMOS diode, off when running} 2170 -130 0 0 0.2 0.2 {}
T {BIPOLAR UNITS} -40 350 0 0 0.4 0.4 {}
T {8 units on q1 (centre) and 64 on q2 around them, one instance each, so every unit draws} -40 400 0 0 0.2 0.2 {}
T {its own mismatch. selft=0 because self-heating at 1 uA is 8 mK and selft=1 stalls at zero current.} -40 425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 540 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 510 2 0 {name=l75 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 540 0 0 {name=l76 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 570 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 540 2 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 540 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 510 2 0 {name=l79 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 540 0 0 {name=l80 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 570 2 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 540 2 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 540 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 510 2 0 {name=l83 sig_type=std_logic lab=q2}
C {lab_pin.sym} 300 540 0 0 {name=l84 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 570 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 540 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 540 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 510 2 0 {name=l87 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 540 0 0 {name=l88 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 570 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 540 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 540 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 510 2 0 {name=l91 sig_type=std_logic lab=q2}
C {lab_pin.sym} 620 540 0 0 {name=l92 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 570 2 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 540 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 540 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 510 2 0 {name=l95 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 540 0 0 {name=l96 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 570 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 540 2 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 540 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 510 2 0 {name=l99 sig_type=std_logic lab=q2}
C {lab_pin.sym} 940 540 0 0 {name=l100 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980 570 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 540 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 540 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 510 2 0 {name=l103 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 540 0 0 {name=l104 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 570 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 540 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 540 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 510 2 0 {name=l107 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 540 0 0 {name=l108 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 570 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 540 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 650 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 620 2 0 {name=l111 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 650 0 0 {name=l112 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 680 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 650 2 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 650 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 620 2 0 {name=l115 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 650 0 0 {name=l116 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 680 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 650 2 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 650 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 620 2 0 {name=l119 sig_type=std_logic lab=q2}
C {lab_pin.sym} 300 650 0 0 {name=l120 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 680 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 650 2 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 650 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 620 2 0 {name=l123 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 650 0 0 {name=l124 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 680 2 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 650 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 650 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 620 2 0 {name=l127 sig_type=std_logic lab=q2}
C {lab_pin.sym} 620 650 0 0 {name=l128 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 680 2 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 650 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 650 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 620 2 0 {name=l131 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 650 0 0 {name=l132 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 680 2 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 650 2 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 650 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 620 2 0 {name=l135 sig_type=std_logic lab=q2}
C {lab_pin.sym} 940 650 0 0 {name=l136 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980 680 2 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 650 2 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 650 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 620 2 0 {name=l139 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 650 0 0 {name=l140 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 680 2 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 650 2 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 650 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 620 2 0 {name=l143 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 650 0 0 {name=l144 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 680 2 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 650 2 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 760 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 730 2 0 {name=l147 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 760 0 0 {name=l148 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 790 2 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 760 2 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 760 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 730 2 0 {name=l151 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 760 0 0 {name=l152 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 790 2 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 760 2 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 760 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 730 2 0 {name=l155 sig_type=std_logic lab=q2}
C {lab_pin.sym} 300 760 0 0 {name=l156 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 790 2 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 760 2 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 760 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 730 2 0 {name=l159 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 760 0 0 {name=l160 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 790 2 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 760 2 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 760 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 730 2 0 {name=l163 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 760 0 0 {name=l164 sig_type=std_logic lab=q1}
C {lab_pin.sym} 660 790 2 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 760 2 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 760 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 730 2 0 {name=l167 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 760 0 0 {name=l168 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 790 2 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 760 2 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 760 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 730 2 0 {name=l171 sig_type=std_logic lab=q2}
C {lab_pin.sym} 940 760 0 0 {name=l172 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980 790 2 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 760 2 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 760 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 730 2 0 {name=l175 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 760 0 0 {name=l176 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 790 2 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 760 2 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 760 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 730 2 0 {name=l179 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 760 0 0 {name=l180 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 790 2 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 760 2 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 870 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 840 2 0 {name=l183 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 870 0 0 {name=l184 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 900 2 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 870 2 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 870 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 840 2 0 {name=l187 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 870 0 0 {name=l188 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 900 2 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 870 2 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 870 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 840 2 0 {name=l191 sig_type=std_logic lab=q1}
C {lab_pin.sym} 300 870 0 0 {name=l192 sig_type=std_logic lab=q1}
C {lab_pin.sym} 340 900 2 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 870 2 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 870 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 840 2 0 {name=l195 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 870 0 0 {name=l196 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 900 2 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 870 2 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 870 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 840 2 0 {name=l199 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 870 0 0 {name=l200 sig_type=std_logic lab=q1}
C {lab_pin.sym} 660 900 2 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 870 2 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 870 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 840 2 0 {name=l203 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 870 0 0 {name=l204 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 900 2 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 870 2 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 870 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 840 2 0 {name=l207 sig_type=std_logic lab=q1}
C {lab_pin.sym} 940 870 0 0 {name=l208 sig_type=std_logic lab=q1}
C {lab_pin.sym} 980 900 2 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 870 2 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 870 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 840 2 0 {name=l211 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 870 0 0 {name=l212 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 900 2 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 870 2 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 870 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 840 2 0 {name=l215 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 870 0 0 {name=l216 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 900 2 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 870 2 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 980 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 950 2 0 {name=l219 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 980 0 0 {name=l220 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1010 2 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 980 2 0 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 980 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 950 2 0 {name=l223 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 980 0 0 {name=l224 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 1010 2 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 980 2 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 980 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 950 2 0 {name=l227 sig_type=std_logic lab=q1}
C {lab_pin.sym} 300 980 0 0 {name=l228 sig_type=std_logic lab=q1}
C {lab_pin.sym} 340 1010 2 0 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 980 2 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 980 0 0 {name=Q39 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 950 2 0 {name=l231 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 980 0 0 {name=l232 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 1010 2 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 980 2 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 980 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 950 2 0 {name=l235 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 980 0 0 {name=l236 sig_type=std_logic lab=q1}
C {lab_pin.sym} 660 1010 2 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 980 2 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 980 0 0 {name=Q41 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 950 2 0 {name=l239 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 980 0 0 {name=l240 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 1010 2 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 980 2 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 980 0 0 {name=Q42 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 950 2 0 {name=l243 sig_type=std_logic lab=q1}
C {lab_pin.sym} 940 980 0 0 {name=l244 sig_type=std_logic lab=q1}
C {lab_pin.sym} 980 1010 2 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 980 2 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 980 0 0 {name=Q43 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 950 2 0 {name=l247 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 980 0 0 {name=l248 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 1010 2 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 980 2 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 980 0 0 {name=Q44 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 950 2 0 {name=l251 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 980 0 0 {name=l252 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 1010 2 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 980 2 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1090 0 0 {name=Q45 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 1060 2 0 {name=l255 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 1090 0 0 {name=l256 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1120 2 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1090 2 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1090 0 0 {name=Q46 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 1060 2 0 {name=l259 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 1090 0 0 {name=l260 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 1120 2 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1090 2 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1090 0 0 {name=Q47 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 1060 2 0 {name=l263 sig_type=std_logic lab=q2}
C {lab_pin.sym} 300 1090 0 0 {name=l264 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 1120 2 0 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1090 2 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1090 0 0 {name=Q48 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 1060 2 0 {name=l267 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 1090 0 0 {name=l268 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 1120 2 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1090 2 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1090 0 0 {name=Q49 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 1060 2 0 {name=l271 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 1090 0 0 {name=l272 sig_type=std_logic lab=q1}
C {lab_pin.sym} 660 1120 2 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1090 2 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1090 0 0 {name=Q50 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 1060 2 0 {name=l275 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 1090 0 0 {name=l276 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 1120 2 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1090 2 0 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1090 0 0 {name=Q51 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 1060 2 0 {name=l279 sig_type=std_logic lab=q2}
C {lab_pin.sym} 940 1090 0 0 {name=l280 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980 1120 2 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1090 2 0 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 1090 0 0 {name=Q52 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 1060 2 0 {name=l283 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 1090 0 0 {name=l284 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 1120 2 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1090 2 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1090 0 0 {name=Q53 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 1060 2 0 {name=l287 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 1090 0 0 {name=l288 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 1120 2 0 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1090 2 0 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q54 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 1170 2 0 {name=l291 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 1200 0 0 {name=l292 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1230 2 0 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 2 0 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1200 0 0 {name=Q55 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 1170 2 0 {name=l295 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 1200 0 0 {name=l296 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 1230 2 0 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1200 2 0 {name=l298 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1200 0 0 {name=Q56 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 1170 2 0 {name=l299 sig_type=std_logic lab=q2}
C {lab_pin.sym} 300 1200 0 0 {name=l300 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 1230 2 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1200 2 0 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1200 0 0 {name=Q57 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 1170 2 0 {name=l303 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 1200 0 0 {name=l304 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 1230 2 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1200 2 0 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1200 0 0 {name=Q58 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 1170 2 0 {name=l307 sig_type=std_logic lab=q2}
C {lab_pin.sym} 620 1200 0 0 {name=l308 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 1230 2 0 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1200 2 0 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=Q59 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 1170 2 0 {name=l311 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 1200 0 0 {name=l312 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 1230 2 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 2 0 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1200 0 0 {name=Q60 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 1170 2 0 {name=l315 sig_type=std_logic lab=q2}
C {lab_pin.sym} 940 1200 0 0 {name=l316 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980 1230 2 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1200 2 0 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 1200 0 0 {name=Q61 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 1170 2 0 {name=l319 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 1200 0 0 {name=l320 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 1230 2 0 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1200 2 0 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1200 0 0 {name=Q62 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 1170 2 0 {name=l323 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 1200 0 0 {name=l324 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 1230 2 0 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1200 2 0 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1310 0 0 {name=Q63 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 1280 2 0 {name=l327 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 1310 0 0 {name=l328 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1340 2 0 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1310 2 0 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1310 0 0 {name=Q64 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 180 1280 2 0 {name=l331 sig_type=std_logic lab=q2}
C {lab_pin.sym} 140 1310 0 0 {name=l332 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 1340 2 0 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1310 2 0 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1310 0 0 {name=Q65 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 1280 2 0 {name=l335 sig_type=std_logic lab=q2}
C {lab_pin.sym} 300 1310 0 0 {name=l336 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 1340 2 0 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1310 2 0 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1310 0 0 {name=Q66 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 500 1280 2 0 {name=l339 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 1310 0 0 {name=l340 sig_type=std_logic lab=q2}
C {lab_pin.sym} 500 1340 2 0 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1310 2 0 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1310 0 0 {name=Q67 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 660 1280 2 0 {name=l343 sig_type=std_logic lab=q2}
C {lab_pin.sym} 620 1310 0 0 {name=l344 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 1340 2 0 {name=l345 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1310 2 0 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1310 0 0 {name=Q68 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 1280 2 0 {name=l347 sig_type=std_logic lab=q2}
C {lab_pin.sym} 780 1310 0 0 {name=l348 sig_type=std_logic lab=q2}
C {lab_pin.sym} 820 1340 2 0 {name=l349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1310 2 0 {name=l350 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1310 0 0 {name=Q69 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 1280 2 0 {name=l351 sig_type=std_logic lab=q2}
C {lab_pin.sym} 940 1310 0 0 {name=l352 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980 1340 2 0 {name=l353 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1310 2 0 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 1310 0 0 {name=Q70 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1140 1280 2 0 {name=l355 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1100 1310 0 0 {name=l356 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1140 1340 2 0 {name=l357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1310 2 0 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 1310 0 0 {name=Q71 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1300 1280 2 0 {name=l359 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 1310 0 0 {name=l360 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 1340 2 0 {name=l361 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1310 2 0 {name=l362 sig_type=std_logic lab=vss}
T {WIRE LOAD ESTIMATES} 1600 350 0 0 0.4 0.4 {}
T {Estimated routing capacitance of each internal net, removed once the cell is drawn} 1600 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 540 0 0 {name=CW_a model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 510 0 0 {name=l363 sig_type=std_logic lab=a}
C {lab_pin.sym} 1640 570 2 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 540 0 0 {name=CW_nc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l365 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1840 570 2 0 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 540 0 0 {name=CW_pbias model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2040 510 0 0 {name=l367 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2040 570 2 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 540 0 0 {name=CW_pcas model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2240 510 0 0 {name=l369 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2240 570 2 0 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 650 0 0 {name=CW_q1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1640 620 0 0 {name=l371 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1640 680 2 0 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 650 0 0 {name=CW_q2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1840 620 0 0 {name=l373 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1840 680 2 0 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 650 0 0 {name=CW_r model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 620 0 0 {name=l375 sig_type=std_logic lab=r}
C {lab_pin.sym} 2040 680 2 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 650 0 0 {name=CW_m1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2240 620 0 0 {name=l377 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2240 680 2 0 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 760 0 0 {name=CW_m2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1640 730 0 0 {name=l379 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1640 790 2 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 760 0 0 {name=CW_s1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1840 730 0 0 {name=l381 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1840 790 2 0 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 760 0 0 {name=CW_s2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2040 730 0 0 {name=l383 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2040 790 2 0 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 760 0 0 {name=CW_s3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 730 0 0 {name=l385 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2240 790 2 0 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 870 0 0 {name=CW_s4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1640 840 0 0 {name=l387 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1640 900 2 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 870 0 0 {name=CW_x model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1840 840 0 0 {name=l389 sig_type=std_logic lab=x}
C {lab_pin.sym} 1840 900 2 0 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 870 0 0 {name=CW_y model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2040 840 0 0 {name=l391 sig_type=std_logic lab=y}
C {lab_pin.sym} 2040 900 2 0 {name=l392 sig_type=std_logic lab=vss}
