v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1140 0 0 {name=p7 lab=sleep}
C {opin.sym} -400 -1120 0 0 {name=p3 lab=ip_ring}
C {opin.sym} -400 -1080 0 0 {name=p4 lab=is_ring}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=ip_cmp}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=iv_cmp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MPDA L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 20 -830 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {mirror unit, lower 10/4 sets the copy accuracy and stays in saturation at ss 1.62 V -40 C} -60 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -800 0 0 {name=MPDB L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -770 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -830 0 1 {name=l6 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 280 -800 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -800 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {upper 80/0.5 in weak inversion self-cascodes the lower device} 240 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=MP1A L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -770 0 1 {name=l9 sig_type=std_logic lab=p1x}
C {lab_pin.sym} 620 -830 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -800 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -800 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -800 0 0 {name=MP1B L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -770 0 1 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 -830 0 1 {name=l14 sig_type=std_logic lab=p1x}
C {lab_pin.sym} 880 -800 0 0 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -800 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {d1 sits at the ng level, so MP1 and MP2 see equal drains by structure} 840 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -800 0 0 {name=MP2A L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -770 0 1 {name=l17 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 1220 -830 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 -800 0 0 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -800 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -800 0 0 {name=MP2B L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -770 0 1 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 -830 0 1 {name=l22 sig_type=std_logic lab=p2x}
C {lab_pin.sym} 1480 -800 0 0 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 -800 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -800 0 0 {name=MN1 L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 -770 0 1 {name=l26 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1780 -800 0 0 {name=l27 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1820 -800 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {pair unit 40/1 (W/L 40, deep weak inversion), same drain voltage as MN2} 1740 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -800 0 0 {name=MN2 L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -830 0 1 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2120 -770 0 1 {name=l30 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2080 -800 0 0 {name=l31 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2120 -800 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -800 0 0 {name=MNA L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 -770 0 1 {name=l34 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2380 -800 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2420 -800 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MN1 replica on s2: d1 = s2 + VGS = ng, and R1 degenerates it, so the loop keeps 70 degrees with 0.4 pF on d1} 2340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -800 0 0 {name=MPVA L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -770 0 1 {name=l37 sig_type=std_logic lab=pvx}
C {lab_pin.sym} 2720 -830 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2680 -800 0 0 {name=l39 sig_type=std_logic lab=pv}
C {lab_pin.sym} 2720 -800 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {lower device of the VBE composite, intentionally near the linear edge} 2640 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -800 0 0 {name=MPVB L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -770 0 1 {name=l41 sig_type=std_logic lab=pv}
C {lab_pin.sym} 3020 -830 0 1 {name=l42 sig_type=std_logic lab=pvx}
C {lab_pin.sym} 2980 -800 0 0 {name=l43 sig_type=std_logic lab=pv}
C {lab_pin.sym} 3020 -800 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -800 0 0 {name=MN3A L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -830 0 1 {name=l45 sig_type=std_logic lab=n3x}
C {lab_pin.sym} 3320 -770 0 1 {name=l46 sig_type=std_logic lab=vr}
C {lab_pin.sym} 3280 -800 0 0 {name=l47 sig_type=std_logic lab=ng}
C {lab_pin.sym} 3320 -800 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -550 0 0 {name=MN3B L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l49 sig_type=std_logic lab=pv}
C {lab_pin.sym} 20 -520 0 1 {name=l50 sig_type=std_logic lab=n3x}
C {lab_pin.sym} -20 -550 0 0 {name=l51 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 -550 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {replica follower copies VBE onto R2} -60 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -550 0 0 {name=MB1 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -520 0 1 {name=l53 sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 -580 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -550 0 0 {name=l55 sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 -550 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {weak diode puts vc one large VSG below VDDA for the I_V cascodes} 240 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -550 0 0 {name=MB2A L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -520 0 1 {name=l57 sig_type=std_logic lab=b2x}
C {lab_pin.sym} 620 -580 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -550 0 0 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -550 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -550 0 0 {name=MB2B L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -520 0 1 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 -580 0 1 {name=l62 sig_type=std_logic lab=b2x}
C {lab_pin.sym} 880 -550 0 0 {name=l63 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -550 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -550 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 1 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 -520 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -550 0 0 {name=l67 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 -550 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -550 0 0 {name=MB4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -580 0 1 {name=l69 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 -520 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -550 0 0 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 -550 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -550 0 0 {name=MF1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -580 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -520 0 1 {name=l74 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1780 -550 0 0 {name=l75 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1820 -550 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {follower of ng biases the I_P cascodes} 1740 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -550 0 0 {name=MF2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -580 0 1 {name=l77 sig_type=std_logic lab=vf}
C {lab_pin.sym} 2120 -520 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -550 0 0 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 -550 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -550 0 0 {name=MOP1A L=4 W=18.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1.86 units of the I_P copy, so that the PTAT ring runs at the sum ring's current near 20 C with R2 of 34 units} 2340 -505 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -520 0 1 {name=l81 sig_type=std_logic lab=mop1x}
C {lab_pin.sym} 2420 -580 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 -550 0 0 {name=l83 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 -550 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -550 0 0 {name=MOP1B L=0.5 W=148.8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -520 0 1 {name=l85 sig_type=std_logic lab=mop1c}
C {lab_pin.sym} 2720 -580 0 1 {name=l86 sig_type=std_logic lab=mop1x}
C {lab_pin.sym} 2680 -550 0 0 {name=l87 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2720 -550 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -550 0 0 {name=MCP1 L=0.5 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -520 0 1 {name=l89 sig_type=std_logic lab=ip_ring}
C {lab_pin.sym} 3020 -580 0 1 {name=l90 sig_type=std_logic lab=mop1c}
C {lab_pin.sym} 2980 -550 0 0 {name=l91 sig_type=std_logic lab=vf}
C {lab_pin.sym} 3020 -550 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {low-voltage cascode, output copies only} 2940 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -550 0 0 {name=MOP2A L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -520 0 1 {name=l93 sig_type=std_logic lab=mop2x}
C {lab_pin.sym} 3320 -580 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3280 -550 0 0 {name=l95 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3320 -550 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MOP2B L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l97 sig_type=std_logic lab=mop2c}
C {lab_pin.sym} 20 -330 0 1 {name=l98 sig_type=std_logic lab=mop2x}
C {lab_pin.sym} -20 -300 0 0 {name=l99 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -300 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MCP2 L=0.5 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l101 sig_type=std_logic lab=is_ring}
C {lab_pin.sym} 320 -330 0 1 {name=l102 sig_type=std_logic lab=mop2c}
C {lab_pin.sym} 280 -300 0 0 {name=l103 sig_type=std_logic lab=vf}
C {lab_pin.sym} 320 -300 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MOP3A L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l105 sig_type=std_logic lab=mop3x}
C {lab_pin.sym} 620 -330 0 1 {name=l106 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l107 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -300 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MOP3B L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l109 sig_type=std_logic lab=mop3c}
C {lab_pin.sym} 920 -330 0 1 {name=l110 sig_type=std_logic lab=mop3x}
C {lab_pin.sym} 880 -300 0 0 {name=l111 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -300 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MCP3 L=0.5 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l113 sig_type=std_logic lab=ip_cmp}
C {lab_pin.sym} 1220 -330 0 1 {name=l114 sig_type=std_logic lab=mop3c}
C {lab_pin.sym} 1180 -300 0 0 {name=l115 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1220 -300 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MOV2A L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l117 sig_type=std_logic lab=mov2x}
C {lab_pin.sym} 1520 -330 0 1 {name=l118 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 -300 0 0 {name=l119 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1520 -300 0 1 {name=l120 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MOV2B L=0.5 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l121 sig_type=std_logic lab=mov2c}
C {lab_pin.sym} 1820 -330 0 1 {name=l122 sig_type=std_logic lab=mov2x}
C {lab_pin.sym} 1780 -300 0 0 {name=l123 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1820 -300 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MCV2 L=0.5 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l125 sig_type=std_logic lab=is_ring}
C {lab_pin.sym} 2120 -330 0 1 {name=l126 sig_type=std_logic lab=mov2c}
C {lab_pin.sym} 2080 -300 0 0 {name=l127 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2120 -300 0 1 {name=l128 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=MOV4A L=4 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l129 sig_type=std_logic lab=mov4x}
C {lab_pin.sym} 2420 -330 0 1 {name=l130 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 -300 0 0 {name=l131 sig_type=std_logic lab=pv}
C {lab_pin.sym} 2420 -300 0 1 {name=l132 sig_type=std_logic lab=VDDA}
T {quarter copy for iv_cmp} 2340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -300 0 0 {name=MOV4B L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l133 sig_type=std_logic lab=mov4c}
C {lab_pin.sym} 2720 -330 0 1 {name=l134 sig_type=std_logic lab=mov4x}
C {lab_pin.sym} 2680 -300 0 0 {name=l135 sig_type=std_logic lab=pv}
C {lab_pin.sym} 2720 -300 0 1 {name=l136 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=MCV4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 1 {name=l137 sig_type=std_logic lab=iv_cmp}
C {lab_pin.sym} 3020 -330 0 1 {name=l138 sig_type=std_logic lab=mov4c}
C {lab_pin.sym} 2980 -300 0 0 {name=l139 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3020 -300 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MS1A L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -270 0 1 {name=l141 sig_type=std_logic lab=s1x0}
C {lab_pin.sym} 3320 -330 0 1 {name=l142 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3280 -300 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -300 0 1 {name=l144 sig_type=std_logic lab=VDDA}
T {weak timer, four in series, raises kick after wake unless MS2 holds it down} 3240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MS1B L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l145 sig_type=std_logic lab=s1x1}
C {lab_pin.sym} 20 -80 0 1 {name=l146 sig_type=std_logic lab=s1x0}
C {lab_pin.sym} -20 -50 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=MS1C L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -20 0 1 {name=l149 sig_type=std_logic lab=s1x2}
C {lab_pin.sym} 320 -80 0 1 {name=l150 sig_type=std_logic lab=s1x1}
C {lab_pin.sym} 280 -50 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -50 0 1 {name=l152 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MS1D L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -20 0 1 {name=l153 sig_type=std_logic lab=kick}
C {lab_pin.sym} 620 -80 0 1 {name=l154 sig_type=std_logic lab=s1x2}
C {lab_pin.sym} 580 -50 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -50 0 0 {name=MS2 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l157 sig_type=std_logic lab=kick}
C {lab_pin.sym} 920 -20 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -50 0 0 {name=l159 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 -50 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {W=6 holds kick near VSS at every corner once I_P runs, so the injector is off} 840 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MS3A L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l161 sig_type=std_logic lab=s3x}
C {lab_pin.sym} 1220 -20 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -50 0 0 {name=l163 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 -50 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {stacked injector, 0.42/6 twice limits the pull on pg and the hot leak} 1140 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=MS3B L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l165 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 -20 0 1 {name=l166 sig_type=std_logic lab=s3x}
C {lab_pin.sym} 1480 -50 0 0 {name=l167 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1520 -50 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -50 0 0 {name=MD1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -80 0 1 {name=l169 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 -20 0 1 {name=l170 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1780 -50 0 0 {name=l171 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 -50 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {anti-parallel clamps (2/0.5) keep d1 within about 0.3 V of ng during wake, no current at the operating point} 1740 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -50 0 0 {name=MD2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -80 0 1 {name=l173 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2120 -20 0 1 {name=l174 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2080 -50 0 0 {name=l175 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2120 -50 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -50 0 0 {name=MZ1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -80 0 1 {name=l177 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2420 -20 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -50 0 0 {name=l179 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 2420 -50 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {sleep clamps, standard threshold and L=1 for low leakage awake} 2340 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -50 0 0 {name=MZ2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -80 0 1 {name=l181 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2720 -20 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -50 0 0 {name=l183 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 2720 -50 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -50 0 0 {name=MZ3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -80 0 1 {name=l185 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3020 -20 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 -50 0 0 {name=l187 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 3020 -50 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -50 0 0 {name=MZ4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -80 0 1 {name=l189 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3320 -20 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -50 0 0 {name=l191 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 3320 -50 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MZ5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l193 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l195 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 20 200 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MZ6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l197 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 230 0 1 {name=l198 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 200 0 0 {name=l199 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 320 200 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {pg and pv are clamped to VDDA, so the mirrors start off at every wake} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MZ7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l201 sig_type=std_logic lab=pv}
C {lab_pin.sym} 620 230 0 1 {name=l202 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 200 0 0 {name=l203 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 620 200 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=R1_0 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 420 0 0 {name=l205 sig_type=std_logic lab=s2}
C {lab_pin.sym} 0 480 0 0 {name=l206 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} -20 450 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {R1 = two series by two parallel units (one unit value). Q2 carries MN2 + MNA, so I_P = VT ln4 / (2 R1)} -60 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 450 0 0 {name=R1_1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 420 0 0 {name=l208 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 300 480 0 0 {name=l209 sig_type=std_logic lab=e2}
C {lab_pin.sym} 280 450 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=R1b_0 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 420 0 0 {name=l211 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 480 0 0 {name=l212 sig_type=std_logic lab=r1b_1}
C {lab_pin.sym} 580 450 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=R1b_1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 420 0 0 {name=l214 sig_type=std_logic lab=r1b_1}
C {lab_pin.sym} 900 480 0 0 {name=l215 sig_type=std_logic lab=e2}
C {lab_pin.sym} 880 450 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=R2_0 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 420 0 0 {name=l2000 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 480 0 0 {name=l2001 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1180 450 0 0 {name=l2002 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 450 0 0 {name=R2_1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 420 0 0 {name=l2003 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1500 480 0 0 {name=l2004 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1480 450 0 0 {name=l2005 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 450 0 0 {name=R2_2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 420 0 0 {name=l2006 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1800 480 0 0 {name=l2007 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 1780 450 0 0 {name=l2008 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 450 0 0 {name=R2_3 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 420 0 0 {name=l2009 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 2100 480 0 0 {name=l2010 sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 2080 450 0 0 {name=l2011 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 450 0 0 {name=R2_4 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 420 0 0 {name=l2012 sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 2400 480 0 0 {name=l2013 sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 2380 450 0 0 {name=l2014 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 450 0 0 {name=R2_5 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 420 0 0 {name=l2015 sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 2700 480 0 0 {name=l2016 sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 2680 450 0 0 {name=l2017 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 450 0 0 {name=R2_6 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 420 0 0 {name=l2018 sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 3000 480 0 0 {name=l2019 sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 2980 450 0 0 {name=l2020 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 450 0 0 {name=R2_7 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 420 0 0 {name=l2021 sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 3300 480 0 0 {name=l2022 sig_type=std_logic lab=r2_8}
C {lab_pin.sym} 3280 450 0 0 {name=l2023 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R2_8 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l2024 sig_type=std_logic lab=r2_8}
C {lab_pin.sym} 0 730 0 0 {name=l2025 sig_type=std_logic lab=r2_9}
C {lab_pin.sym} -20 700 0 0 {name=l2026 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=R2_9 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l2027 sig_type=std_logic lab=r2_9}
C {lab_pin.sym} 300 730 0 0 {name=l2028 sig_type=std_logic lab=r2_10}
C {lab_pin.sym} 280 700 0 0 {name=l2029 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R2_10 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l2030 sig_type=std_logic lab=r2_10}
C {lab_pin.sym} 600 730 0 0 {name=l2031 sig_type=std_logic lab=r2_11}
C {lab_pin.sym} 580 700 0 0 {name=l2032 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=R2_11 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 0 {name=l2033 sig_type=std_logic lab=r2_11}
C {lab_pin.sym} 900 730 0 0 {name=l2034 sig_type=std_logic lab=r2_12}
C {lab_pin.sym} 880 700 0 0 {name=l2035 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=R2_12 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l2036 sig_type=std_logic lab=r2_12}
C {lab_pin.sym} 1200 730 0 0 {name=l2037 sig_type=std_logic lab=r2_13}
C {lab_pin.sym} 1180 700 0 0 {name=l2038 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 700 0 0 {name=R2_13 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 670 0 0 {name=l2039 sig_type=std_logic lab=r2_13}
C {lab_pin.sym} 1500 730 0 0 {name=l2040 sig_type=std_logic lab=r2_14}
C {lab_pin.sym} 1480 700 0 0 {name=l2041 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=R2_14 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l2042 sig_type=std_logic lab=r2_14}
C {lab_pin.sym} 1800 730 0 0 {name=l2043 sig_type=std_logic lab=r2_15}
C {lab_pin.sym} 1780 700 0 0 {name=l2044 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 700 0 0 {name=R2_15 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 670 0 0 {name=l2045 sig_type=std_logic lab=r2_15}
C {lab_pin.sym} 2100 730 0 0 {name=l2046 sig_type=std_logic lab=r2_16}
C {lab_pin.sym} 2080 700 0 0 {name=l2047 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 700 0 0 {name=R2_16 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 670 0 0 {name=l2048 sig_type=std_logic lab=r2_16}
C {lab_pin.sym} 2400 730 0 0 {name=l2049 sig_type=std_logic lab=r2_17}
C {lab_pin.sym} 2380 700 0 0 {name=l2050 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 700 0 0 {name=R2_17 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 670 0 0 {name=l2051 sig_type=std_logic lab=r2_17}
C {lab_pin.sym} 2700 730 0 0 {name=l2052 sig_type=std_logic lab=r2_18}
C {lab_pin.sym} 2680 700 0 0 {name=l2053 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 700 0 0 {name=R2_18 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 670 0 0 {name=l2054 sig_type=std_logic lab=r2_18}
C {lab_pin.sym} 3000 730 0 0 {name=l2055 sig_type=std_logic lab=r2_19}
C {lab_pin.sym} 2980 700 0 0 {name=l2056 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 700 0 0 {name=R2_19 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 670 0 0 {name=l2057 sig_type=std_logic lab=r2_19}
C {lab_pin.sym} 3300 730 0 0 {name=l2058 sig_type=std_logic lab=r2_20}
C {lab_pin.sym} 3280 700 0 0 {name=l2059 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=R2_20 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 920 0 0 {name=l2060 sig_type=std_logic lab=r2_20}
C {lab_pin.sym} 0 980 0 0 {name=l2061 sig_type=std_logic lab=r2_21}
C {lab_pin.sym} -20 950 0 0 {name=l2062 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 950 0 0 {name=R2_21 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 920 0 0 {name=l2063 sig_type=std_logic lab=r2_21}
C {lab_pin.sym} 300 980 0 0 {name=l2064 sig_type=std_logic lab=r2_22}
C {lab_pin.sym} 280 950 0 0 {name=l2065 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 950 0 0 {name=R2_22 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 920 0 0 {name=l2066 sig_type=std_logic lab=r2_22}
C {lab_pin.sym} 600 980 0 0 {name=l2067 sig_type=std_logic lab=r2_23}
C {lab_pin.sym} 580 950 0 0 {name=l2068 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 950 0 0 {name=R2_23 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 920 0 0 {name=l2069 sig_type=std_logic lab=r2_23}
C {lab_pin.sym} 900 980 0 0 {name=l2070 sig_type=std_logic lab=r2_24}
C {lab_pin.sym} 880 950 0 0 {name=l2071 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 950 0 0 {name=R2_24 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 920 0 0 {name=l2072 sig_type=std_logic lab=r2_24}
C {lab_pin.sym} 1200 980 0 0 {name=l2073 sig_type=std_logic lab=r2_25}
C {lab_pin.sym} 1180 950 0 0 {name=l2074 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 950 0 0 {name=R2_25 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 920 0 0 {name=l2075 sig_type=std_logic lab=r2_25}
C {lab_pin.sym} 1500 980 0 0 {name=l2076 sig_type=std_logic lab=r2_26}
C {lab_pin.sym} 1480 950 0 0 {name=l2077 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 950 0 0 {name=R2_26 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 920 0 0 {name=l2078 sig_type=std_logic lab=r2_26}
C {lab_pin.sym} 1800 980 0 0 {name=l2079 sig_type=std_logic lab=r2_27}
C {lab_pin.sym} 1780 950 0 0 {name=l2080 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 950 0 0 {name=R2_27 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 920 0 0 {name=l2081 sig_type=std_logic lab=r2_27}
C {lab_pin.sym} 2100 980 0 0 {name=l2082 sig_type=std_logic lab=r2_28}
C {lab_pin.sym} 2080 950 0 0 {name=l2083 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 950 0 0 {name=R2_28 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 920 0 0 {name=l2084 sig_type=std_logic lab=r2_28}
C {lab_pin.sym} 2400 980 0 0 {name=l2085 sig_type=std_logic lab=r2_29}
C {lab_pin.sym} 2380 950 0 0 {name=l2086 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 950 0 0 {name=R2_29 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 920 0 0 {name=l2087 sig_type=std_logic lab=r2_29}
C {lab_pin.sym} 2700 980 0 0 {name=l2088 sig_type=std_logic lab=r2_30}
C {lab_pin.sym} 2680 950 0 0 {name=l2089 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 950 0 0 {name=R2_30 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 920 0 0 {name=l2090 sig_type=std_logic lab=r2_30}
C {lab_pin.sym} 3000 980 0 0 {name=l2091 sig_type=std_logic lab=r2_31}
C {lab_pin.sym} 2980 950 0 0 {name=l2092 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 950 0 0 {name=R2_31 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 920 0 0 {name=l2093 sig_type=std_logic lab=r2_31}
C {lab_pin.sym} 3300 980 0 0 {name=l2094 sig_type=std_logic lab=r2_32}
C {lab_pin.sym} 3280 950 0 0 {name=l2095 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 950 0 0 {name=R2_32 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 920 0 0 {name=l2096 sig_type=std_logic lab=r2_32}
C {lab_pin.sym} 3600 980 0 0 {name=l2097 sig_type=std_logic lab=r2_33}
C {lab_pin.sym} 3580 950 0 0 {name=l2098 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3900 950 0 0 {name=R2_33 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3900 920 0 0 {name=l2099 sig_type=std_logic lab=r2_33}
C {lab_pin.sym} 3900 980 0 0 {name=l2100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 950 0 0 {name=l2101 sig_type=std_logic lab=VSS}
T {R2 = 34 units, R2/R1 = 34: centres the curvature of the typical die at -40 C at tt, where the mismatch samples run} 1140 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l298 sig_type=std_logic lab=e1}
C {lab_pin.sym} -20 1200 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1230 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {Q1 unit sits in the centre of the 3x3 common-centroid array} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 300 1200 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l301 sig_type=std_logic lab=e2}
C {lab_pin.sym} 280 1200 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1230 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 600 1200 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l304 sig_type=std_logic lab=e2}
C {lab_pin.sym} 580 1200 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1230 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 900 1200 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l307 sig_type=std_logic lab=e2}
C {lab_pin.sym} 880 1200 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1230 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1200 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l310 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1180 1200 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1230 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1500 1200 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l313 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1480 1200 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1230 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1800 1200 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l316 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1780 1200 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1230 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2100 1200 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l319 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2080 1200 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1230 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2400 1200 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l322 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2380 1200 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1230 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1450 0 0 {name=CK model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1420 0 0 {name=l325 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 1480 0 0 {name=l326 sig_type=std_logic lab=kick}
T {couples kick up with VDDA, so the injector acts from the wake edge} -60 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1450 0 0 {name=CD1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1420 0 0 {name=l327 sig_type=std_logic lab=d1}
C {lab_pin.sym} 300 1480 0 0 {name=l328 sig_type=std_logic lab=VDDA}
T {d1 compensation split 0.2 pF to VDDA and 0.2 pF to VSS, so d1 wakes near its operating level} 240 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1450 0 0 {name=CD2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1420 0 0 {name=l329 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 1480 0 0 {name=l330 sig_type=std_logic lab=VSS}
