v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=en}
C {opin.sym} -400 -640 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=p1_2}
C {lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1C L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 370 0 1 {name=l10 sig_type=std_logic lab=p1_2}
C {lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP1E L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 370 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 400 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 400 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 730 0 1 {name=l18 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} -20 700 0 0 {name=l19 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 700 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 20 930 0 1 {name=l22 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} -20 900 0 0 {name=l23 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 900 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN1C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l25 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 20 1130 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NAND: en at the bottom of the stack} 40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 500 0 0 {name=C1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 470 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 250 530 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {MIM load, no process section moves it} 280 490 0 0 0.2 0.2 {}
C {capa.sym} 350 500 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 350 470 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 350 530 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l33 sig_type=std_logic lab=p2_1}
C {lab_pin.sym} 520 -30 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 0 0 0 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 0 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MP2B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l37 sig_type=std_logic lab=p2_2}
C {lab_pin.sym} 520 170 0 1 {name=l38 sig_type=std_logic lab=p2_1}
C {lab_pin.sym} 480 200 0 0 {name=l39 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 200 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MP2C L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 370 0 1 {name=l42 sig_type=std_logic lab=p2_2}
C {lab_pin.sym} 480 400 0 0 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 400 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l45 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 730 0 1 {name=l46 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 480 700 0 0 {name=l47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l49 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 520 930 0 1 {name=l50 sig_type=std_logic lab=n2_2}
C {lab_pin.sym} 480 900 0 0 {name=l51 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 900 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MN2C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l53 sig_type=std_logic lab=n2_2}
C {lab_pin.sym} 520 1130 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1100 0 0 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 1100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 500 0 0 {name=C2 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 470 0 0 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} 750 530 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 850 500 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 850 470 0 0 {name=l59 sig_type=std_logic lab=n2}
C {lab_pin.sym} 850 530 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l61 sig_type=std_logic lab=p3_1}
C {lab_pin.sym} 1020 -30 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 0 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP3B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l65 sig_type=std_logic lab=p3_2}
C {lab_pin.sym} 1020 170 0 1 {name=l66 sig_type=std_logic lab=p3_1}
C {lab_pin.sym} 980 200 0 0 {name=l67 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 200 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP3C L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l69 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1020 370 0 1 {name=l70 sig_type=std_logic lab=p3_2}
C {lab_pin.sym} 980 400 0 0 {name=l71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 400 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MN3A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l73 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1020 730 0 1 {name=l74 sig_type=std_logic lab=n3_1}
C {lab_pin.sym} 980 700 0 0 {name=l75 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 700 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MN3B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l77 sig_type=std_logic lab=n3_1}
C {lab_pin.sym} 1020 930 0 1 {name=l78 sig_type=std_logic lab=n3_2}
C {lab_pin.sym} 980 900 0 0 {name=l79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MN3C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l81 sig_type=std_logic lab=n3_2}
C {lab_pin.sym} 1020 1130 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=l83 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 500 0 0 {name=C3 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 470 0 0 {name=l85 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1250 530 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {capa.sym} 1350 500 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 470 0 0 {name=l87 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1350 530 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP4A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l89 sig_type=std_logic lab=p4_1}
C {lab_pin.sym} 1520 -30 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l91 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 0 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP4B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l93 sig_type=std_logic lab=p4_2}
C {lab_pin.sym} 1520 170 0 1 {name=l94 sig_type=std_logic lab=p4_1}
C {lab_pin.sym} 1480 200 0 0 {name=l95 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 200 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP4C L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l97 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1520 370 0 1 {name=l98 sig_type=std_logic lab=p4_2}
C {lab_pin.sym} 1480 400 0 0 {name=l99 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 400 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MN4A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l101 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1520 730 0 1 {name=l102 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 1480 700 0 0 {name=l103 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MN4B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l105 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 1520 930 0 1 {name=l106 sig_type=std_logic lab=n4_2}
C {lab_pin.sym} 1480 900 0 0 {name=l107 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 900 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MN4C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l109 sig_type=std_logic lab=n4_2}
C {lab_pin.sym} 1520 1130 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1100 0 0 {name=l111 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 1100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 500 0 0 {name=C4 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 470 0 0 {name=l113 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1750 530 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 1850 500 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 470 0 0 {name=l115 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1850 530 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP5A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l117 sig_type=std_logic lab=p5_1}
C {lab_pin.sym} 2020 -30 0 1 {name=l118 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l119 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2020 0 0 1 {name=l120 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MP5B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l121 sig_type=std_logic lab=p5_2}
C {lab_pin.sym} 2020 170 0 1 {name=l122 sig_type=std_logic lab=p5_1}
C {lab_pin.sym} 1980 200 0 0 {name=l123 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2020 200 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MP5C L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l125 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2020 370 0 1 {name=l126 sig_type=std_logic lab=p5_2}
C {lab_pin.sym} 1980 400 0 0 {name=l127 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2020 400 0 1 {name=l128 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MN5A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l129 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2020 730 0 1 {name=l130 sig_type=std_logic lab=n5_1}
C {lab_pin.sym} 1980 700 0 0 {name=l131 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2020 700 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN5B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l133 sig_type=std_logic lab=n5_1}
C {lab_pin.sym} 2020 930 0 1 {name=l134 sig_type=std_logic lab=n5_2}
C {lab_pin.sym} 1980 900 0 0 {name=l135 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2020 900 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MN5C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l137 sig_type=std_logic lab=n5_2}
C {lab_pin.sym} 2020 1130 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1100 0 0 {name=l139 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2020 1100 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 500 0 0 {name=C5 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 470 0 0 {name=l141 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2250 530 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {capa.sym} 2350 500 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2350 470 0 0 {name=l143 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2350 530 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l145 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520 -30 0 1 {name=l146 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2480 0 0 0 {name=l147 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2520 0 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520 230 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 200 0 0 {name=l151 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2520 200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 500 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 470 0 0 {name=l153 sig_type=std_logic lab=out}
C {lab_pin.sym} 2700 530 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {three minimum devices in series in each pull path hold the ring near 30 uA} 0 -200 0 0 0.2 0.2 {}
