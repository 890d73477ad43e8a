v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=en}
C {opin.sym} -400 -600 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MB1 L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {L=5 on every starving device trades mirror DIBL error against channel charge, which both bend f against current} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MB2 L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MB3 L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 370 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP1S L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 170 0 1 {name=l18 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 580 200 0 0 {name=l19 sig_type=std_logic lab=d5}
C {lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l21 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 430 0 1 {name=l22 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 580 400 0 0 {name=l23 sig_type=std_logic lab=d5}
C {lab_pin.sym} 620 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MN1S L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l25 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 620 630 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l29 sig_type=std_logic lab=c1}
C {lab_pin.sym} 800 530 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {about 4 MHz at 2 uA} 830 490 0 0 0.2 0.2 {}
C {capa.sym} 900 500 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 470 0 0 {name=l31 sig_type=std_logic lab=c1}
C {lab_pin.sym} 900 530 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MF1P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 870 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 900 0 0 {name=l35 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 900 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MF1E L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 820 870 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 900 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 900 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MF1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 1130 0 1 {name=l42 sig_type=std_logic lab=f1}
C {lab_pin.sym} 580 1100 0 0 {name=l43 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 1100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MF1F L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l45 sig_type=std_logic lab=f1}
C {lab_pin.sym} 620 1330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 1300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MF1BP L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 1470 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 1500 0 0 {name=l51 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 1500 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MF1BN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 1730 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1700 0 0 {name=l55 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 1700 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {restoring gates give every starved stage a sharp input edge, and L=1 limits their crowbar current on the slow ramp} 900 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP2S L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l57 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1220 -30 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l59 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l61 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 170 0 1 {name=l62 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1180 200 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 200 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 430 0 1 {name=l66 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1180 400 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MN2S L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l69 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1220 630 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l73 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1400 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 500 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 470 0 0 {name=l75 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1500 530 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MF2P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l77 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 870 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 900 0 0 {name=l79 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 900 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MF2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l81 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 1130 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=l83 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP3S L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l85 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1820 -30 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l87 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 0 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l89 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1820 170 0 1 {name=l90 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1780 200 0 0 {name=l91 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 200 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l93 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1820 430 0 1 {name=l94 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1780 400 0 0 {name=l95 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MN3S L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l97 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1820 630 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l99 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l101 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2000 530 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 500 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 470 0 0 {name=l103 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2100 530 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MF3P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l105 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 870 0 1 {name=l106 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 900 0 0 {name=l107 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1820 900 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MF3N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l109 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 1130 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1100 0 0 {name=l111 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1820 1100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MP4S L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l113 sig_type=std_logic lab=ps4}
C {lab_pin.sym} 2420 -30 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l115 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 0 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l117 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2420 170 0 1 {name=l118 sig_type=std_logic lab=ps4}
C {lab_pin.sym} 2380 200 0 0 {name=l119 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2420 200 0 1 {name=l120 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l121 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2420 430 0 1 {name=l122 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 2380 400 0 0 {name=l123 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2420 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=MN4S L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l125 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 2420 630 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=l127 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 600 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 500 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 470 0 0 {name=l129 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2600 530 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 2700 500 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 470 0 0 {name=l131 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2700 530 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MF4P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l133 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2420 870 0 1 {name=l134 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 900 0 0 {name=l135 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2420 900 0 1 {name=l136 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MF4N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l137 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2420 1130 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 1100 0 0 {name=l139 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2420 1100 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MP5S L=5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l141 sig_type=std_logic lab=ps5}
C {lab_pin.sym} 3020 -30 0 1 {name=l142 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2980 0 0 0 {name=l143 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3020 0 0 1 {name=l144 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l145 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3020 170 0 1 {name=l146 sig_type=std_logic lab=ps5}
C {lab_pin.sym} 2980 200 0 0 {name=l147 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3020 200 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l149 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3020 430 0 1 {name=l150 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 2980 400 0 0 {name=l151 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3020 400 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 600 0 0 {name=MN5S L=5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l153 sig_type=std_logic lab=ns5}
C {lab_pin.sym} 3020 630 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 600 0 0 {name=l155 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 600 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 500 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 470 0 0 {name=l157 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3200 530 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 3300 500 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3300 470 0 0 {name=l159 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3300 530 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=MF5P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 1 {name=l161 sig_type=std_logic lab=d5}
C {lab_pin.sym} 3020 870 0 1 {name=l162 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2980 900 0 0 {name=l163 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3020 900 0 1 {name=l164 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=MF5N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l165 sig_type=std_logic lab=d5}
C {lab_pin.sym} 3020 1130 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1100 0 0 {name=l167 sig_type=std_logic lab=c5}
C {lab_pin.sym} 3020 1100 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MPOS L=5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l169 sig_type=std_logic lab=psO}
C {lab_pin.sym} 3620 -30 0 1 {name=l170 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3580 0 0 0 {name=l171 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3620 0 0 1 {name=l172 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 230 0 1 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 3620 170 0 1 {name=l174 sig_type=std_logic lab=psO}
C {lab_pin.sym} 3580 200 0 0 {name=l175 sig_type=std_logic lab=d5}
C {lab_pin.sym} 3620 200 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l177 sig_type=std_logic lab=out}
C {lab_pin.sym} 3620 430 0 1 {name=l178 sig_type=std_logic lab=nsO}
C {lab_pin.sym} 3580 400 0 0 {name=l179 sig_type=std_logic lab=d5}
C {lab_pin.sym} 3620 400 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 600 0 0 {name=MNOS L=5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l181 sig_type=std_logic lab=nsO}
C {lab_pin.sym} 3620 630 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 600 0 0 {name=l183 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 600 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {capa.sym} 3800 500 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 470 0 0 {name=l185 sig_type=std_logic lab=out}
C {lab_pin.sym} 3800 530 0 0 {name=l186 sig_type=std_logic lab=VSS}
