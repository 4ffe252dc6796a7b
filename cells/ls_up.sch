v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=in}
C {opin.sym} -400 -520 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -430 0 1 {name=lMP0_0 lab=vddd}
C {lab_pin.sym} -20 -400 0 0 {name=lMP0_1 lab=in}
C {lab_pin.sym} 20 -370 0 1 {name=lMP0_2 lab=inb}
C {lab_pin.sym} 20 -400 0 1 {name=lMP0_3 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 -280 0 1 {name=lMN0_0 lab=inb}
C {lab_pin.sym} -20 -250 0 0 {name=lMN0_1 lab=in}
C {lab_pin.sym} 20 -220 0 1 {name=lMN0_2 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=lMN0_3 lab=vss}
T {core inverter for the second pull-down phase} -60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -250 0 0 {name=MN1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 270 -280 0 1 {name=lMN1_0 lab=xb}
C {lab_pin.sym} 230 -250 0 0 {name=lMN1_1 lab=in}
C {lab_pin.sym} 270 -220 0 1 {name=lMN1_2 lab=vss}
C {lab_pin.sym} 270 -250 0 1 {name=lMN1_3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -250 0 0 {name=MN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 470 -280 0 1 {name=lMN2_0 lab=x}
C {lab_pin.sym} 430 -250 0 0 {name=lMN2_1 lab=inb}
C {lab_pin.sym} 470 -220 0 1 {name=lMN2_2 lab=vss}
C {lab_pin.sym} 470 -250 0 1 {name=lMN2_3 lab=vss}
T {pull-downs w=8u l=0.45u: only 1.08 V on their gates at sf -20 C} 200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -400 0 0 {name=MP1 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 270 -430 0 1 {name=lMP1_0 lab=vdda}
C {lab_pin.sym} 230 -400 0 0 {name=lMP1_1 lab=x}
C {lab_pin.sym} 270 -370 0 1 {name=lMP1_2 lab=xb}
C {lab_pin.sym} 270 -400 0 1 {name=lMP1_3 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -400 0 0 {name=MP2 l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 470 -430 0 1 {name=lMP2_0 lab=vdda}
C {lab_pin.sym} 430 -400 0 0 {name=lMP2_1 lab=xb}
C {lab_pin.sym} 470 -370 0 1 {name=lMP2_2 lab=x}
C {lab_pin.sym} 470 -400 0 1 {name=lMP2_3 lab=vdda}
T {cross-coupled loads w=0.5u l=3u: weak, so the pull-downs win at 3.6 V} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 720 -430 0 1 {name=lMP3_0 lab=vdda}
C {lab_pin.sym} 680 -400 0 0 {name=lMP3_1 lab=xb}
C {lab_pin.sym} 720 -370 0 1 {name=lMP3_2 lab=out}
C {lab_pin.sym} 720 -400 0 1 {name=lMP3_3 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -250 0 0 {name=MN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 720 -280 0 1 {name=lMN3_0 lab=out}
C {lab_pin.sym} 680 -250 0 0 {name=lMN3_1 lab=xb}
C {lab_pin.sym} 720 -220 0 1 {name=lMN3_2 lab=vss}
C {lab_pin.sym} 720 -250 0 1 {name=lMN3_3 lab=vss}
T {output inverter restores sharp edges for the core} 650 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=CW0 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1000 70 0 0 {name=lw0a lab=inb}
C {lab_pin.sym} 1000 130 0 0 {name=lw0b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=CW1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1100 70 0 0 {name=lw1a lab=xb}
C {lab_pin.sym} 1100 130 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=CW2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1200 70 0 0 {name=lw2a lab=x}
C {lab_pin.sym} 1200 130 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 100 0 0 {name=CW3 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1300 70 0 0 {name=lw3a lab=out}
C {lab_pin.sym} 1300 130 0 0 {name=lw3b lab=vss}
T {estimated wire loads} 980 20 0 0 0.2 0.2 {}
