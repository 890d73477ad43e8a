v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=ip}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=iv}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=rst}
C {opin.sym} -200 -160 0 0 {name=p6 lab=ready}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=iv}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=iv}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=ip}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=iv}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M1 M2 mirror the quarter VBE/R copy, L=4 for matching} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=ip}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {holds ip low asleep} 540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 80 300 0 0 {name=l14 sig_type=std_logic lab=ip}
C {lab_pin.sym} 120 270 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 300 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=ip}
C {lab_pin.sym} 320 270 0 1 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 300 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=ip}
C {lab_pin.sym} 520 330 0 1 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l25 sig_type=std_logic lab=sn}
C {lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=ip}
C {lab_pin.sym} 720 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {L=1 limits crossover current while ip ramps} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 270 0 1 {name=l31 sig_type=std_logic lab=sp}
C {lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 300 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 330 0 1 {name=l35 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Schmitt feedback pair} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l37 sig_type=std_logic lab=ready}
C {lab_pin.sym} 80 600 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 570 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 600 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l41 sig_type=std_logic lab=ready}
C {lab_pin.sym} 280 600 0 0 {name=l42 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l45 sig_type=std_logic lab=ip}
C {lab_pin.sym} 900 30 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {about 200 fF, so the few-ns copy spike at wake cannot reach the trip point} 930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1100 630 0 0 {name=l48 sig_type=std_logic lab=x}
T {lifts x with VDDA at wake, so ready starts low} 1130 600 0 0 0.2 0.2 {}
C {capa.sym} 500 600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 570 0 0 {name=l49 sig_type=std_logic lab=ip}
C {lab_pin.sym} 500 630 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 600 600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 570 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 630 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 700 600 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 570 0 0 {name=l53 sig_type=std_logic lab=ready}
C {lab_pin.sym} 700 630 0 0 {name=l54 sig_type=std_logic lab=VSS}
