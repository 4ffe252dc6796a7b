v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=mode}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=it}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=iref}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=iout}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=cdrv}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=csense}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=ct}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=crh}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=vl}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 -430 0 1 {name=lMP0_0 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=lMP0_1 lab=mode}
C {lab_pin.sym} 20 -370 0 1 {name=lMP0_2 lab=modeb}
C {lab_pin.sym} 20 -400 0 1 {name=lMP0_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MN0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -280 0 1 {name=lMN0_0 lab=modeb}
C {lab_pin.sym} -20 -250 0 0 {name=lMN0_1 lab=mode}
C {lab_pin.sym} 20 -220 0 1 {name=lMN0_2 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=lMN0_3 lab=vss}
T {local inverter, only loads are eight switch gates} -60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 220 -430 0 1 {name=lMN1_0 lab=it}
C {lab_pin.sym} 180 -400 0 0 {name=lMN1_1 lab=modeb}
C {lab_pin.sym} 220 -370 0 1 {name=lMN1_2 lab=iout}
C {lab_pin.sym} 220 -400 0 1 {name=lMN1_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 220 -280 0 1 {name=lMP1_0 lab=iout}
C {lab_pin.sym} 180 -250 0 0 {name=lMP1_1 lab=mode}
C {lab_pin.sym} 220 -220 0 1 {name=lMP1_2 lab=it}
C {lab_pin.sym} 220 -250 0 1 {name=lMP1_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 -430 0 1 {name=lMN2_0 lab=it}
C {lab_pin.sym} 380 -400 0 0 {name=lMN2_1 lab=mode}
C {lab_pin.sym} 420 -370 0 1 {name=lMN2_2 lab=dump}
C {lab_pin.sym} 420 -400 0 1 {name=lMN2_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 -280 0 1 {name=lMP2_0 lab=dump}
C {lab_pin.sym} 380 -250 0 0 {name=lMP2_1 lab=modeb}
C {lab_pin.sym} 420 -220 0 1 {name=lMP2_2 lab=it}
C {lab_pin.sym} 420 -250 0 1 {name=lMP2_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=MN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 620 -430 0 1 {name=lMN3_0 lab=iref}
C {lab_pin.sym} 580 -400 0 0 {name=lMN3_1 lab=mode}
C {lab_pin.sym} 620 -370 0 1 {name=lMN3_2 lab=iout}
C {lab_pin.sym} 620 -400 0 1 {name=lMN3_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 620 -280 0 1 {name=lMP3_0 lab=iout}
C {lab_pin.sym} 580 -250 0 0 {name=lMP3_1 lab=modeb}
C {lab_pin.sym} 620 -220 0 1 {name=lMP3_2 lab=iref}
C {lab_pin.sym} 620 -250 0 1 {name=lMP3_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 -430 0 1 {name=lMN4_0 lab=iref}
C {lab_pin.sym} 780 -400 0 0 {name=lMN4_1 lab=modeb}
C {lab_pin.sym} 820 -370 0 1 {name=lMN4_2 lab=dump}
C {lab_pin.sym} 820 -400 0 1 {name=lMN4_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 -280 0 1 {name=lMP4_0 lab=dump}
C {lab_pin.sym} 780 -250 0 0 {name=lMP4_1 lab=mode}
C {lab_pin.sym} 820 -220 0 1 {name=lMP4_2 lab=iref}
C {lab_pin.sym} 820 -250 0 1 {name=lMP4_3 lab=vdda}
T {current gates w=1u l=0.5u: 1 uA at about 0.7 V, drop under 1 mV} 160 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=MN5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1020 -430 0 1 {name=lMN5_0 lab=dump}
C {lab_pin.sym} 980 -400 0 0 {name=lMN5_1 lab=dump}
C {lab_pin.sym} 1020 -370 0 1 {name=lMN5_2 lab=vss}
C {lab_pin.sym} 1020 -400 0 1 {name=lMN5_3 lab=vss}
T {dump diode w=2u l=4u, half the length of the osc_drive input diode (2/8 um), so the unused current sits up to 0.1 V below its input voltage} 940 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 220 -30 0 1 {name=lMN6_0 lab=cdrv}
C {lab_pin.sym} 180 0 0 0 {name=lMN6_1 lab=modeb}
C {lab_pin.sym} 220 30 0 1 {name=lMN6_2 lab=ct}
C {lab_pin.sym} 220 0 0 1 {name=lMN6_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 220 120 0 1 {name=lMP6_0 lab=ct}
C {lab_pin.sym} 180 150 0 0 {name=lMP6_1 lab=mode}
C {lab_pin.sym} 220 180 0 1 {name=lMP6_2 lab=cdrv}
C {lab_pin.sym} 220 150 0 1 {name=lMP6_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 -30 0 1 {name=lMN7_0 lab=cdrv}
C {lab_pin.sym} 380 0 0 0 {name=lMN7_1 lab=mode}
C {lab_pin.sym} 420 30 0 1 {name=lMN7_2 lab=crh}
C {lab_pin.sym} 420 0 0 1 {name=lMN7_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MP7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 420 120 0 1 {name=lMP7_0 lab=crh}
C {lab_pin.sym} 380 150 0 0 {name=lMP7_1 lab=modeb}
C {lab_pin.sym} 420 180 0 1 {name=lMP7_2 lab=cdrv}
C {lab_pin.sym} 420 150 0 1 {name=lMP7_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 620 -30 0 1 {name=lMN8_0 lab=csense}
C {lab_pin.sym} 580 0 0 0 {name=lMN8_1 lab=modeb}
C {lab_pin.sym} 620 30 0 1 {name=lMN8_2 lab=ct}
C {lab_pin.sym} 620 0 0 1 {name=lMN8_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=MP8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 620 120 0 1 {name=lMP8_0 lab=ct}
C {lab_pin.sym} 580 150 0 0 {name=lMP8_1 lab=mode}
C {lab_pin.sym} 620 180 0 1 {name=lMP8_2 lab=csense}
C {lab_pin.sym} 620 150 0 1 {name=lMP8_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 -30 0 1 {name=lMN9_0 lab=csense}
C {lab_pin.sym} 780 0 0 0 {name=lMN9_1 lab=mode}
C {lab_pin.sym} 820 30 0 1 {name=lMN9_2 lab=crh}
C {lab_pin.sym} 820 0 0 1 {name=lMN9_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=MP9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 120 0 1 {name=lMP9_0 lab=crh}
C {lab_pin.sym} 780 150 0 0 {name=lMP9_1 lab=modeb}
C {lab_pin.sym} 820 180 0 1 {name=lMP9_2 lab=csense}
C {lab_pin.sym} 820 150 0 1 {name=lMP9_3 lab=vdda}
T {drive gates n 2u p 4u: 1 uA charge current, a few mV across them} 160 -80 0 0 0.2 0.2 {}
T {sense gates 1u: no current flows, so the comparators see the capacitor itself} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=CW0 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1200 70 0 0 {name=lw0a lab=modeb}
C {lab_pin.sym} 1200 130 0 0 {name=lw0b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 100 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1300 70 0 0 {name=lw1a lab=iout}
C {lab_pin.sym} 1300 130 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 100 0 0 {name=CW2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1400 70 0 0 {name=lw2a lab=dump}
C {lab_pin.sym} 1400 130 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 100 0 0 {name=CW3 model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1500 70 0 0 {name=lw3a lab=cdrv}
C {lab_pin.sym} 1500 130 0 0 {name=lw3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 100 0 0 {name=CW4 model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1600 70 0 0 {name=lw4a lab=csense}
C {lab_pin.sym} 1600 130 0 0 {name=lw4b lab=vss}
T {hold gates 1u: the unselected capacitor stays at V_L, so it has a DC path and is precharged for the next mode} 160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 220 270 0 1 {name=lMN10_0 lab=ct}
C {lab_pin.sym} 180 300 0 0 {name=lMN10_1 lab=mode}
C {lab_pin.sym} 220 330 0 1 {name=lMN10_2 lab=vl}
C {lab_pin.sym} 220 300 0 1 {name=lMN10_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=MP10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 220 420 0 1 {name=lMP10_0 lab=vl}
C {lab_pin.sym} 180 450 0 0 {name=lMP10_1 lab=modeb}
C {lab_pin.sym} 220 480 0 1 {name=lMP10_2 lab=ct}
C {lab_pin.sym} 220 450 0 1 {name=lMP10_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 270 0 1 {name=lMN11_0 lab=crh}
C {lab_pin.sym} 380 300 0 0 {name=lMN11_1 lab=modeb}
C {lab_pin.sym} 420 330 0 1 {name=lMN11_2 lab=vl}
C {lab_pin.sym} 420 300 0 1 {name=lMN11_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=MP11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 420 0 1 {name=lMP11_0 lab=vl}
C {lab_pin.sym} 380 450 0 0 {name=lMP11_1 lab=mode}
C {lab_pin.sym} 420 480 0 1 {name=lMP11_2 lab=crh}
C {lab_pin.sym} 420 450 0 1 {name=lMP11_3 lab=vdda}
T {estimated wire loads} 1180 20 0 0 0.2 0.2 {}
