v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -1120 0 0 {name=p3 lab=ip_ring}
C {opin.sym} -400 -1080 0 0 {name=p4 lab=is_ring}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=ip_cmp}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=iv_cmp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MP1A L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=p1x}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -830 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {composite mirror, lower S=16 for VSG 0.66 V at ss 1.62 V -40 C, upper m=8 in its own nwell tied to its source} -60 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MP1B L=1 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l5 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -730 0 1 {name=l7 sig_type=std_logic lab=p1x}
C {lab_pin.sym} 20 -700 0 1 {name=l8 sig_type=std_logic lab=p1x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -800 0 0 {name=MP2A L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -770 0 1 {name=l9 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 280 -800 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -830 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 -800 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MP2B L=1 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -670 0 1 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -700 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -730 0 1 {name=l15 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 320 -700 0 1 {name=l16 sig_type=std_logic lab=p2x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=MN1B L=2 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 -500 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 -470 0 1 {name=l19 sig_type=std_logic lab=n1x}
C {lab_pin.sym} 20 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {composite pair, lower IC about 0.3, upper m=8 leaves 0.15 V across MN2 at ss 1.62 V -40 C} -60 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MN1A L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l21 sig_type=std_logic lab=n1x}
C {lab_pin.sym} -20 -400 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 -370 0 1 {name=l23 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -500 0 0 {name=MN2B L=2 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -500 0 0 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 -470 0 1 {name=l27 sig_type=std_logic lab=n2x}
C {lab_pin.sym} 320 -500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=MN2A L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l29 sig_type=std_logic lab=n2x}
C {lab_pin.sym} 280 -400 0 0 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 -370 0 1 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R1a W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 -170 0 0 {name=l34 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 280 -200 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {R1 = 4 units, I_P = VT ln8 / R1 about 1 uA at 27 C} 240 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -200 0 0 {name=R1b W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -230 0 0 {name=l36 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 420 -170 0 0 {name=l37 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 400 -200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -200 0 0 {name=R1c W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -230 0 0 {name=l39 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 540 -170 0 0 {name=l40 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 520 -200 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -200 0 0 {name=R1d W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -230 0 0 {name=l42 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 660 -170 0 0 {name=l43 sig_type=std_logic lab=e2}
C {lab_pin.sym} 640 -200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l45 sig_type=std_logic lab=e1}
C {lab_pin.sym} -20 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {Q1 unit sits in the centre of the 3x3 common-centroid array} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l48 sig_type=std_logic lab=e2}
C {lab_pin.sym} 180 0 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 340 0 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l51 sig_type=std_logic lab=e2}
C {lab_pin.sym} 320 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 30 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 480 0 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l54 sig_type=std_logic lab=e2}
C {lab_pin.sym} 460 0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 30 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 620 0 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l57 sig_type=std_logic lab=e2}
C {lab_pin.sym} 600 0 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 30 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 760 0 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l60 sig_type=std_logic lab=e2}
C {lab_pin.sym} 740 0 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 30 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 900 0 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l63 sig_type=std_logic lab=e2}
C {lab_pin.sym} 880 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1040 0 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l66 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1020 0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 30 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1180 0 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l69 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1160 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -800 0 0 {name=MP3A L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -770 0 1 {name=l72 sig_type=std_logic lab=p3x}
C {lab_pin.sym} 1480 -800 0 0 {name=l73 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1520 -830 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 -800 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=MP3B L=1 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l76 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1480 -700 0 0 {name=l77 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1520 -730 0 1 {name=l78 sig_type=std_logic lab=p3x}
C {lab_pin.sym} 1520 -700 0 1 {name=l79 sig_type=std_logic lab=p3x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -500 0 0 {name=MN3B L=2 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l80 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1480 -500 0 0 {name=l81 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 -470 0 1 {name=l82 sig_type=std_logic lab=n3x}
C {lab_pin.sym} 1520 -500 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {replica of MN1, so vr copies VBE onto R2} 1440 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -400 0 0 {name=MN3A L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l84 sig_type=std_logic lab=n3x}
C {lab_pin.sym} 1480 -400 0 0 {name=l85 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 -370 0 1 {name=l86 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1520 -400 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=R2_0 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -230 0 0 {name=l88 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1500 -170 0 0 {name=l89 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1480 -200 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {R2 = 37 units (R2/R1 = 9.25) for least curvature at tt with the follower, the unit count sets the ratio} 1440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 -200 0 0 {name=R2_1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -230 0 0 {name=l91 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1620 -170 0 0 {name=l92 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1600 -200 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1740 -200 0 0 {name=R2_2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 -230 0 0 {name=l94 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1740 -170 0 0 {name=l95 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 1720 -200 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1860 -200 0 0 {name=R2_3 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 -230 0 0 {name=l97 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 1860 -170 0 0 {name=l98 sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 1840 -200 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1980 -200 0 0 {name=R2_4 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -230 0 0 {name=l100 sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 1980 -170 0 0 {name=l101 sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 1960 -200 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -200 0 0 {name=R2_5 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -230 0 0 {name=l103 sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 2100 -170 0 0 {name=l104 sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 2080 -200 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2220 -200 0 0 {name=R2_6 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -230 0 0 {name=l106 sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 2220 -170 0 0 {name=l107 sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 2200 -200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2340 -200 0 0 {name=R2_7 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -230 0 0 {name=l109 sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 2340 -170 0 0 {name=l110 sig_type=std_logic lab=r2_8}
C {lab_pin.sym} 2320 -200 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2460 -200 0 0 {name=R2_8 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2460 -230 0 0 {name=l112 sig_type=std_logic lab=r2_8}
C {lab_pin.sym} 2460 -170 0 0 {name=l113 sig_type=std_logic lab=r2_9}
C {lab_pin.sym} 2440 -200 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2580 -200 0 0 {name=R2_9 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 -230 0 0 {name=l115 sig_type=std_logic lab=r2_9}
C {lab_pin.sym} 2580 -170 0 0 {name=l116 sig_type=std_logic lab=r2_10}
C {lab_pin.sym} 2560 -200 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 -200 0 0 {name=R2_10 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -230 0 0 {name=l118 sig_type=std_logic lab=r2_10}
C {lab_pin.sym} 2700 -170 0 0 {name=l119 sig_type=std_logic lab=r2_11}
C {lab_pin.sym} 2680 -200 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 -200 0 0 {name=R2_11 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 -230 0 0 {name=l121 sig_type=std_logic lab=r2_11}
C {lab_pin.sym} 2820 -170 0 0 {name=l122 sig_type=std_logic lab=r2_12}
C {lab_pin.sym} 2800 -200 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -80 0 0 {name=R2_12 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -110 0 0 {name=l124 sig_type=std_logic lab=r2_12}
C {lab_pin.sym} 1500 -50 0 0 {name=l125 sig_type=std_logic lab=r2_13}
C {lab_pin.sym} 1480 -80 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1620 -80 0 0 {name=R2_13 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -110 0 0 {name=l127 sig_type=std_logic lab=r2_13}
C {lab_pin.sym} 1620 -50 0 0 {name=l128 sig_type=std_logic lab=r2_14}
C {lab_pin.sym} 1600 -80 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1740 -80 0 0 {name=R2_14 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 -110 0 0 {name=l130 sig_type=std_logic lab=r2_14}
C {lab_pin.sym} 1740 -50 0 0 {name=l131 sig_type=std_logic lab=r2_15}
C {lab_pin.sym} 1720 -80 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1860 -80 0 0 {name=R2_15 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 -110 0 0 {name=l133 sig_type=std_logic lab=r2_15}
C {lab_pin.sym} 1860 -50 0 0 {name=l134 sig_type=std_logic lab=r2_16}
C {lab_pin.sym} 1840 -80 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1980 -80 0 0 {name=R2_16 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -110 0 0 {name=l136 sig_type=std_logic lab=r2_16}
C {lab_pin.sym} 1980 -50 0 0 {name=l137 sig_type=std_logic lab=r2_17}
C {lab_pin.sym} 1960 -80 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -80 0 0 {name=R2_17 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -110 0 0 {name=l139 sig_type=std_logic lab=r2_17}
C {lab_pin.sym} 2100 -50 0 0 {name=l140 sig_type=std_logic lab=r2_18}
C {lab_pin.sym} 2080 -80 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2220 -80 0 0 {name=R2_18 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -110 0 0 {name=l142 sig_type=std_logic lab=r2_18}
C {lab_pin.sym} 2220 -50 0 0 {name=l143 sig_type=std_logic lab=r2_19}
C {lab_pin.sym} 2200 -80 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2340 -80 0 0 {name=R2_19 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -110 0 0 {name=l145 sig_type=std_logic lab=r2_19}
C {lab_pin.sym} 2340 -50 0 0 {name=l146 sig_type=std_logic lab=r2_20}
C {lab_pin.sym} 2320 -80 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2460 -80 0 0 {name=R2_20 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2460 -110 0 0 {name=l148 sig_type=std_logic lab=r2_20}
C {lab_pin.sym} 2460 -50 0 0 {name=l149 sig_type=std_logic lab=r2_21}
C {lab_pin.sym} 2440 -80 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2580 -80 0 0 {name=R2_21 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 -110 0 0 {name=l151 sig_type=std_logic lab=r2_21}
C {lab_pin.sym} 2580 -50 0 0 {name=l152 sig_type=std_logic lab=r2_22}
C {lab_pin.sym} 2560 -80 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 -80 0 0 {name=R2_22 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -110 0 0 {name=l154 sig_type=std_logic lab=r2_22}
C {lab_pin.sym} 2700 -50 0 0 {name=l155 sig_type=std_logic lab=r2_23}
C {lab_pin.sym} 2680 -80 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 -80 0 0 {name=R2_23 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 -110 0 0 {name=l157 sig_type=std_logic lab=r2_23}
C {lab_pin.sym} 2820 -50 0 0 {name=l158 sig_type=std_logic lab=r2_24}
C {lab_pin.sym} 2800 -80 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 40 0 0 {name=R2_24 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 10 0 0 {name=l160 sig_type=std_logic lab=r2_24}
C {lab_pin.sym} 1500 70 0 0 {name=l161 sig_type=std_logic lab=r2_25}
C {lab_pin.sym} 1480 40 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1620 40 0 0 {name=R2_25 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 10 0 0 {name=l163 sig_type=std_logic lab=r2_25}
C {lab_pin.sym} 1620 70 0 0 {name=l164 sig_type=std_logic lab=r2_26}
C {lab_pin.sym} 1600 40 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1740 40 0 0 {name=R2_26 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 10 0 0 {name=l166 sig_type=std_logic lab=r2_26}
C {lab_pin.sym} 1740 70 0 0 {name=l167 sig_type=std_logic lab=r2_27}
C {lab_pin.sym} 1720 40 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1860 40 0 0 {name=R2_27 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1860 10 0 0 {name=l169 sig_type=std_logic lab=r2_27}
C {lab_pin.sym} 1860 70 0 0 {name=l170 sig_type=std_logic lab=r2_28}
C {lab_pin.sym} 1840 40 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1980 40 0 0 {name=R2_28 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1980 10 0 0 {name=l172 sig_type=std_logic lab=r2_28}
C {lab_pin.sym} 1980 70 0 0 {name=l173 sig_type=std_logic lab=r2_29}
C {lab_pin.sym} 1960 40 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 40 0 0 {name=R2_29 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 10 0 0 {name=l175 sig_type=std_logic lab=r2_29}
C {lab_pin.sym} 2100 70 0 0 {name=l176 sig_type=std_logic lab=r2_30}
C {lab_pin.sym} 2080 40 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2220 40 0 0 {name=R2_30 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 10 0 0 {name=l178 sig_type=std_logic lab=r2_30}
C {lab_pin.sym} 2220 70 0 0 {name=l179 sig_type=std_logic lab=r2_31}
C {lab_pin.sym} 2200 40 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2340 40 0 0 {name=R2_31 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 10 0 0 {name=l181 sig_type=std_logic lab=r2_31}
C {lab_pin.sym} 2340 70 0 0 {name=l182 sig_type=std_logic lab=r2_32}
C {lab_pin.sym} 2320 40 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2460 40 0 0 {name=R2_32 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2460 10 0 0 {name=l184 sig_type=std_logic lab=r2_32}
C {lab_pin.sym} 2460 70 0 0 {name=l185 sig_type=std_logic lab=r2_33}
C {lab_pin.sym} 2440 40 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2580 40 0 0 {name=R2_33 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 10 0 0 {name=l187 sig_type=std_logic lab=r2_33}
C {lab_pin.sym} 2580 70 0 0 {name=l188 sig_type=std_logic lab=r2_34}
C {lab_pin.sym} 2560 40 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 40 0 0 {name=R2_34 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 10 0 0 {name=l190 sig_type=std_logic lab=r2_34}
C {lab_pin.sym} 2700 70 0 0 {name=l191 sig_type=std_logic lab=r2_35}
C {lab_pin.sym} 2680 40 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 40 0 0 {name=R2_35 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 10 0 0 {name=l193 sig_type=std_logic lab=r2_35}
C {lab_pin.sym} 2820 70 0 0 {name=l194 sig_type=std_logic lab=r2_36}
C {lab_pin.sym} 2800 40 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 160 0 0 {name=R2_36 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 130 0 0 {name=l196 sig_type=std_logic lab=r2_36}
C {lab_pin.sym} 1500 190 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 160 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -800 0 0 {name=MS1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -770 0 1 {name=l199 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3180 -800 0 0 {name=l200 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3220 -830 0 1 {name=l201 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3220 -800 0 1 {name=l202 sig_type=std_logic lab=VDDA}
T {pulls kick to VDDA once the core runs, no static current} 3140 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 -800 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3470 -770 0 1 {name=l203 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3430 -800 0 0 {name=l204 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3470 -830 0 1 {name=l205 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3470 -800 0 1 {name=l206 sig_type=std_logic lab=VDDA}
T {injects into ng while kick is low} 3390 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -570 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -600 0 0 {name=l208 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3220 -630 0 1 {name=l209 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3220 -600 0 1 {name=l210 sig_type=std_logic lab=VDDA}
T {drains kick while VDDA is down, so every wake starts with kick low} 3140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -600 0 0 {name=MS4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -630 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3430 -600 0 0 {name=l212 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3470 -570 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 -600 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {holds kick low against the VDDA edge} 3390 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -800 0 0 {name=MB1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -770 0 1 {name=l215 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3980 -800 0 0 {name=l216 sig_type=std_logic lab=vc}
C {lab_pin.sym} 4020 -830 0 1 {name=l217 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4020 -800 0 1 {name=l218 sig_type=std_logic lab=VDDA}
T {weak diode puts vc one large VSG below VDDA, copies keep about 0.3 V at ss 1.62 V -40 C} 3940 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 -800 0 0 {name=MB2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 -770 0 1 {name=l219 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4230 -800 0 0 {name=l220 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4270 -830 0 1 {name=l221 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4270 -800 0 1 {name=l222 sig_type=std_logic lab=VDDA}
T {about I_P/2 for a fast vc} 4190 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 -600 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 -630 0 1 {name=l223 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4230 -600 0 0 {name=l224 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4270 -570 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4270 -600 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -600 0 0 {name=MB4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 1 {name=l227 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3980 -600 0 0 {name=l228 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4020 -570 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 -600 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -800 0 0 {name=MO1 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -770 0 1 {name=l231 sig_type=std_logic lab=mo1c}
C {lab_pin.sym} 4780 -800 0 0 {name=l232 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4820 -830 0 1 {name=l233 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4820 -800 0 1 {name=l234 sig_type=std_logic lab=VDDA}
T {lower device of the composite alone, about 1.1 I_P} 4740 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -550 0 0 {name=MC1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -520 0 1 {name=l235 sig_type=std_logic lab=ip_ring}
C {lab_pin.sym} 4780 -550 0 0 {name=l236 sig_type=std_logic lab=vc}
C {lab_pin.sym} 4820 -580 0 1 {name=l237 sig_type=std_logic lab=mo1c}
C {lab_pin.sym} 4820 -550 0 1 {name=l238 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -800 0 0 {name=MO2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 -770 0 1 {name=l239 sig_type=std_logic lab=mo2c}
C {lab_pin.sym} 5080 -800 0 0 {name=l240 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5120 -830 0 1 {name=l241 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5120 -800 0 1 {name=l242 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -550 0 0 {name=MC2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 -520 0 1 {name=l243 sig_type=std_logic lab=is_ring}
C {lab_pin.sym} 5080 -550 0 0 {name=l244 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5120 -580 0 1 {name=l245 sig_type=std_logic lab=mo2c}
C {lab_pin.sym} 5120 -550 0 1 {name=l246 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -800 0 0 {name=MO3 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -770 0 1 {name=l247 sig_type=std_logic lab=mo3c}
C {lab_pin.sym} 5380 -800 0 0 {name=l248 sig_type=std_logic lab=pv}
C {lab_pin.sym} 5420 -830 0 1 {name=l249 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5420 -800 0 1 {name=l250 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -550 0 0 {name=MC3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -520 0 1 {name=l251 sig_type=std_logic lab=is_ring}
C {lab_pin.sym} 5380 -550 0 0 {name=l252 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5420 -580 0 1 {name=l253 sig_type=std_logic lab=mo3c}
C {lab_pin.sym} 5420 -550 0 1 {name=l254 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -800 0 0 {name=MO4 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 -770 0 1 {name=l255 sig_type=std_logic lab=mo4c}
C {lab_pin.sym} 5680 -800 0 0 {name=l256 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5720 -830 0 1 {name=l257 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5720 -800 0 1 {name=l258 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -550 0 0 {name=MC4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 -520 0 1 {name=l259 sig_type=std_logic lab=ip_cmp}
C {lab_pin.sym} 5680 -550 0 0 {name=l260 sig_type=std_logic lab=vc}
C {lab_pin.sym} 5720 -580 0 1 {name=l261 sig_type=std_logic lab=mo4c}
C {lab_pin.sym} 5720 -550 0 1 {name=l262 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 -800 0 0 {name=MO5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 -770 0 1 {name=l263 sig_type=std_logic lab=mo5c}
C {lab_pin.sym} 5980 -800 0 0 {name=l264 sig_type=std_logic lab=pv}
C {lab_pin.sym} 6020 -830 0 1 {name=l265 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 6020 -800 0 1 {name=l266 sig_type=std_logic lab=VDDA}
T {quarter copy for iv_cmp} 5940 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 -550 0 0 {name=MC5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 -520 0 1 {name=l267 sig_type=std_logic lab=iv_cmp}
C {lab_pin.sym} 5980 -550 0 0 {name=l268 sig_type=std_logic lab=vc}
C {lab_pin.sym} 6020 -580 0 1 {name=l269 sig_type=std_logic lab=mo5c}
C {lab_pin.sym} 6020 -550 0 1 {name=l270 sig_type=std_logic lab=VDDA}
C {capa.sym} 0 600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l271 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 630 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 100 600 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 570 0 0 {name=l273 sig_type=std_logic lab=ng}
C {lab_pin.sym} 100 630 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 200 600 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 570 0 0 {name=l275 sig_type=std_logic lab=pv}
C {lab_pin.sym} 200 630 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 300 600 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 570 0 0 {name=l277 sig_type=std_logic lab=vc}
C {lab_pin.sym} 300 630 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 400 600 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 570 0 0 {name=l279 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 630 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 500 600 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 570 0 0 {name=l281 sig_type=std_logic lab=e1}
C {lab_pin.sym} 500 630 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 600 600 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 570 0 0 {name=l283 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 630 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 700 600 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 570 0 0 {name=l285 sig_type=std_logic lab=e2}
C {lab_pin.sym} 700 630 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {capa.sym} 800 600 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 570 0 0 {name=l287 sig_type=std_logic lab=vr}
C {lab_pin.sym} 800 630 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {capa.sym} 900 600 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 570 0 0 {name=l289 sig_type=std_logic lab=kick}
C {lab_pin.sym} 900 630 0 0 {name=l290 sig_type=std_logic lab=VSS}
