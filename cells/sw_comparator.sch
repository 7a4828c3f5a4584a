v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=VT}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=Q}
T {summing networks} 0 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -600 0 0 {name=R1 L=123 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=VP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=VSS}
T {28.6k, a = 0.55 with r2, tau 7 ns at ss} 40 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -440 0 0 {name=R2 L=150.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l4 lab=VX}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l5 lab=VP}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 lab=VSS}
T {35k, sets a = 0.55} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -600 0 0 {name=R3 L=123 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l7 lab=VT}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l8 lab=VN}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l9 lab=VSS}
T {equal to r1} 440 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -440 0 0 {name=R4 L=150.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l10 lab=VX}
C {devices/lab_pin.sym} 400 -410 0 0 {name=l11 lab=VN}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l12 lab=VSS}
T {equal to r2} 440 -420 0 0 0.2 0.2 {}
T {threshold inverters} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l13 lab=VPB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l15 lab=VP}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l16 lab=VSS}
T {20 um2 for offset} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=8.57 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l18 lab=VPB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l19 lab=VP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l20 lab=VDD}
T {60 um2 for offset, lvt puts vm near 0.9 V} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3 L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l21 lab=VNB}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=VN}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=VSS}
T {equal to m1} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M4 L=8.57 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l26 lab=VNB}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l27 lab=VN}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l28 lab=VDD}
T {equal to m2} 460 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l29 lab=VP1}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l31 lab=VPB}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l32 lab=VSS}
T {long l limits crowbar on slow input} 860 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l34 lab=VP1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=VPB}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 lab=VDD}
T {lvt keeps threshold near m1 output midpoint} 860 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l37 lab=VN1}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l39 lab=VNB}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l40 lab=VSS}
T {equal to m5} 1260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l42 lab=VN1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l43 lab=VNB}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l44 lab=VDD}
T {equal to m6} 1260 -180 0 0 0.2 0.2 {}
T {servo driver} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l45 lab=SERVO}
C {devices/lab_pin.sym} 20 230 0 0 {name=l46 lab=SERVO_N1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l47 lab=VP1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l48 lab=VSS}
T {legs swap gate order to load vp1 and vn1 equally} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l49 lab=SERVO_N1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l51 lab=VN1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l52 lab=VSS}
T {equal to m9} 60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l53 lab=SERVO}
C {devices/lab_pin.sym} 420 230 0 0 {name=l54 lab=SERVO_N2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l55 lab=VN1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l56 lab=VSS}
T {equal to m9} 460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l57 lab=SERVO_N2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l59 lab=VP1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l60 lab=VSS}
T {equal to m9} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 250 0 0 {name=R5 L=33 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l61 lab=SERVO}
C {devices/lab_pin.sym} 800 280 0 0 {name=l62 lab=VX}
C {devices/lab_pin.sym} 780 250 0 0 {name=l63 lab=VSS}
T {7.9k keeps vx 0.15 V above vss at ss} 840 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M13 L=0.87 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l64 lab=SERVO_P1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l65 lab=VX}
C {devices/lab_pin.sym} -20 420 0 0 {name=l66 lab=VP1}
C {devices/lab_pin.sym} 20 420 0 0 {name=l67 lab=VDD}
T {channel resistance keeps vx 0.15 V below vdd} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M14 L=0.87 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 20 550 0 0 {name=l69 lab=SERVO_P1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l70 lab=VN1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l71 lab=VDD}
T {equal to m13} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=M15 L=0.87 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l72 lab=SERVO_P2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l73 lab=VX}
C {devices/lab_pin.sym} 380 420 0 0 {name=l74 lab=VN1}
C {devices/lab_pin.sym} 420 420 0 0 {name=l75 lab=VDD}
T {equal to m13} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=M16 L=0.87 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 420 550 0 0 {name=l77 lab=SERVO_P2}
C {devices/lab_pin.sym} 380 520 0 0 {name=l78 lab=VP1}
C {devices/lab_pin.sym} 420 520 0 0 {name=l79 lab=VDD}
T {equal to m13} 460 540 0 0 0.2 0.2 {}
T {local clock inverter} 1200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l80 lab=CLKB}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l82 lab=CLK}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l83 lab=VSS}
T {minimum size} 1260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l85 lab=CLKB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l86 lab=CLK}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l87 lab=VDD}
T {twice n width for equal edges} 1260 220 0 0 0.2 0.2 {}
T {rising crossing order} 0 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l88 lab=RISE_P}
C {devices/lab_pin.sym} 20 930 0 0 {name=l89 lab=RISE_P_STACK}
C {devices/lab_pin.sym} -20 900 0 0 {name=l90 lab=VP1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l91 lab=VSS}
T {minimum size, symmetric pair} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l92 lab=RISE_P_STACK}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l94 lab=RISE_N}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l95 lab=VSS}
T {minimum size} 60 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 lab=RISE_P}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=VP1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l99 lab=VDD}
T {minimum size} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 420 830 0 0 {name=l101 lab=RISE_P}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=RISE_N}
C {devices/lab_pin.sym} 420 800 0 0 {name=l103 lab=VDD}
T {minimum size} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l104 lab=RISE_N}
C {devices/lab_pin.sym} 820 930 0 0 {name=l105 lab=RISE_N_STACK}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 lab=VN1}
C {devices/lab_pin.sym} 820 900 0 0 {name=l107 lab=VSS}
T {equal to m19} 860 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l108 lab=RISE_N_STACK}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l110 lab=RISE_P}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l111 lab=VSS}
T {equal to m20} 860 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 820 830 0 0 {name=l113 lab=RISE_N}
C {devices/lab_pin.sym} 780 800 0 0 {name=l114 lab=VN1}
C {devices/lab_pin.sym} 820 800 0 0 {name=l115 lab=VDD}
T {equal to m21} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l117 lab=RISE_N}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l118 lab=RISE_P}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l119 lab=VDD}
T {equal to m22} 1260 820 0 0 0.2 0.2 {}
T {falling crossing order} 0 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l121 lab=FALL_P_STACK}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=FALL_N}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l123 lab=VDD}
T {minimum size, symmetric pair} 60 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l124 lab=FALL_P_STACK}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l125 lab=FALL_P}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l126 lab=VP1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l127 lab=VDD}
T {minimum size} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l128 lab=FALL_P}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l130 lab=VP1}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l131 lab=VSS}
T {minimum size} 60 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l132 lab=FALL_P}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l134 lab=FALL_N}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l135 lab=VSS}
T {minimum size} 460 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l137 lab=FALL_N_STACK}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l138 lab=FALL_P}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l139 lab=VDD}
T {equal to m27} 860 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l140 lab=FALL_N_STACK}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l141 lab=FALL_N}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l142 lab=VN1}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l143 lab=VDD}
T {equal to m28} 860 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l144 lab=FALL_N}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l146 lab=VN1}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l147 lab=VSS}
T {equal to m29} 860 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l148 lab=FALL_N}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l150 lab=FALL_P}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l151 lab=VSS}
T {equal to m30} 1260 1420 0 0 0.2 0.2 {}
T {decision} 1600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l153 lab=DECISION_B}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l154 lab=RISE_N}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l155 lab=VDD}
T {minimum size} 1660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l157 lab=DECISION_P}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l158 lab=VN1}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l159 lab=VDD}
T {minimum size} 2060 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l160 lab=DECISION_P}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l161 lab=DECISION_B}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l162 lab=FALL_N}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l163 lab=VDD}
T {minimum size} 2060 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l164 lab=DECISION_B}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l165 lab=DECISION_N}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l166 lab=RISE_N}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l167 lab=VSS}
T {minimum size} 1660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l168 lab=DECISION_N}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l170 lab=FALL_N}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l171 lab=VSS}
T {minimum size} 1660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l172 lab=DECISION_N}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l174 lab=VN1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l175 lab=VSS}
T {minimum size} 2060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l178 lab=VP1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l179 lab=VSS}
T {dummy gate load on vp1, equal to m40} 2460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l182 lab=VP1}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l183 lab=VDD}
T {dummy gate load on vp1, equal to m36} 2460 -280 0 0 0.2 0.2 {}
T {master latch} 1600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l185 lab=MASTER_IN_P}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l186 lab=CLK}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l187 lab=VDD}
T {minimum size} 1660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l188 lab=MASTER_IN_P}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l189 lab=MASTER}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l190 lab=DECISION_B}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l191 lab=VDD}
T {minimum size} 1660 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l192 lab=MASTER}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l193 lab=MASTER_IN_N}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l194 lab=DECISION_B}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l195 lab=VSS}
T {minimum size} 1660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l196 lab=MASTER_IN_N}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l198 lab=CLKB}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l199 lab=VSS}
T {minimum size} 1660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l201 lab=MASTER_B}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l202 lab=MASTER}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l203 lab=VDD}
T {minimum size} 2060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l204 lab=MASTER_B}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l206 lab=MASTER}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l207 lab=VSS}
T {minimum size} 2060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l209 lab=MASTER_HOLD_P}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l210 lab=CLKB}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l211 lab=VDD}
T {minimum size} 2460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l212 lab=MASTER_HOLD_P}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l213 lab=MASTER}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l214 lab=MASTER_B}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l215 lab=VDD}
T {minimum size} 2460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l216 lab=MASTER}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l217 lab=MASTER_HOLD_N}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l218 lab=MASTER_B}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l219 lab=VSS}
T {minimum size} 2460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l220 lab=MASTER_HOLD_N}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l222 lab=CLK}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l223 lab=VSS}
T {minimum size} 2460 520 0 0 0.2 0.2 {}
T {slave latch} 1600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l225 lab=SLAVE_IN_P}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l226 lab=CLKB}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l227 lab=VDD}
T {minimum size} 1660 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l228 lab=SLAVE_IN_P}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l229 lab=SLAVE}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l230 lab=MASTER}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l231 lab=VDD}
T {minimum size} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l232 lab=SLAVE}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l233 lab=SLAVE_IN_N}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l234 lab=MASTER}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l235 lab=VSS}
T {minimum size} 1660 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l236 lab=SLAVE_IN_N}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l238 lab=CLK}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l239 lab=VSS}
T {minimum size} 1660 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M57 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l241 lab=Q}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l242 lab=SLAVE}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l243 lab=VDD}
T {drives encoder input and route} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l244 lab=Q}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l246 lab=SLAVE}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l247 lab=VSS}
T {minimum size} 2060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l248 lab=VDD}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l249 lab=SLAVE_HOLD_P}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l250 lab=CLK}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l251 lab=VDD}
T {minimum size} 2460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l252 lab=SLAVE_HOLD_P}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l253 lab=SLAVE}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l254 lab=Q}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l255 lab=VDD}
T {minimum size} 2460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l256 lab=SLAVE}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l257 lab=SLAVE_HOLD_N}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l258 lab=Q}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l259 lab=VSS}
T {minimum size} 2460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l260 lab=SLAVE_HOLD_N}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l262 lab=CLKB}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l263 lab=VSS}
T {minimum size} 2460 1020 0 0 0.2 0.2 {}
T {estimated wire loads until the cell is drawn} 2900 -740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 -600 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 2900 -630 0 0 {name=l264 lab=VP}
C {devices/lab_pin.sym} 2900 -570 0 0 {name=l265 lab=VSS}
C {devices/capa.sym} 3060 -600 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 3060 -630 0 0 {name=l266 lab=VN}
C {devices/lab_pin.sym} 3060 -570 0 0 {name=l267 lab=VSS}
C {devices/capa.sym} 3220 -600 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 3220 -630 0 0 {name=l268 lab=VX}
C {devices/lab_pin.sym} 3220 -570 0 0 {name=l269 lab=VSS}
C {devices/capa.sym} 3380 -600 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 3380 -630 0 0 {name=l270 lab=VPB}
C {devices/lab_pin.sym} 3380 -570 0 0 {name=l271 lab=VSS}
C {devices/capa.sym} 3540 -600 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 3540 -630 0 0 {name=l272 lab=VNB}
C {devices/lab_pin.sym} 3540 -570 0 0 {name=l273 lab=VSS}
C {devices/capa.sym} 3700 -600 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 3700 -630 0 0 {name=l274 lab=VP1}
C {devices/lab_pin.sym} 3700 -570 0 0 {name=l275 lab=VSS}
C {devices/capa.sym} 2900 -440 0 0 {name=C7 m=1 value=2f}
C {devices/lab_pin.sym} 2900 -470 0 0 {name=l276 lab=VN1}
C {devices/lab_pin.sym} 2900 -410 0 0 {name=l277 lab=VSS}
C {devices/capa.sym} 3060 -440 0 0 {name=C8 m=1 value=2f}
C {devices/lab_pin.sym} 3060 -470 0 0 {name=l278 lab=SERVO}
C {devices/lab_pin.sym} 3060 -410 0 0 {name=l279 lab=VSS}
C {devices/capa.sym} 3220 -440 0 0 {name=C9 m=1 value=2f}
C {devices/lab_pin.sym} 3220 -470 0 0 {name=l280 lab=CLKB}
C {devices/lab_pin.sym} 3220 -410 0 0 {name=l281 lab=VSS}
C {devices/capa.sym} 3380 -440 0 0 {name=C10 m=1 value=2f}
C {devices/lab_pin.sym} 3380 -470 0 0 {name=l282 lab=RISE_P}
C {devices/lab_pin.sym} 3380 -410 0 0 {name=l283 lab=VSS}
C {devices/capa.sym} 3540 -440 0 0 {name=C11 m=1 value=2f}
C {devices/lab_pin.sym} 3540 -470 0 0 {name=l284 lab=RISE_N}
C {devices/lab_pin.sym} 3540 -410 0 0 {name=l285 lab=VSS}
C {devices/capa.sym} 3700 -440 0 0 {name=C12 m=1 value=2f}
C {devices/lab_pin.sym} 3700 -470 0 0 {name=l286 lab=FALL_P}
C {devices/lab_pin.sym} 3700 -410 0 0 {name=l287 lab=VSS}
C {devices/capa.sym} 2900 -280 0 0 {name=C13 m=1 value=2f}
C {devices/lab_pin.sym} 2900 -310 0 0 {name=l288 lab=FALL_N}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l289 lab=VSS}
C {devices/capa.sym} 3060 -280 0 0 {name=C14 m=1 value=2f}
C {devices/lab_pin.sym} 3060 -310 0 0 {name=l290 lab=DECISION_B}
C {devices/lab_pin.sym} 3060 -250 0 0 {name=l291 lab=VSS}
C {devices/capa.sym} 3220 -280 0 0 {name=C15 m=1 value=2f}
C {devices/lab_pin.sym} 3220 -310 0 0 {name=l292 lab=MASTER}
C {devices/lab_pin.sym} 3220 -250 0 0 {name=l293 lab=VSS}
C {devices/capa.sym} 3380 -280 0 0 {name=C16 m=1 value=2f}
C {devices/lab_pin.sym} 3380 -310 0 0 {name=l294 lab=MASTER_B}
C {devices/lab_pin.sym} 3380 -250 0 0 {name=l295 lab=VSS}
C {devices/capa.sym} 3540 -280 0 0 {name=C17 m=1 value=2f}
C {devices/lab_pin.sym} 3540 -310 0 0 {name=l296 lab=SLAVE}
C {devices/lab_pin.sym} 3540 -250 0 0 {name=l297 lab=VSS}
C {devices/capa.sym} 3700 -280 0 0 {name=C18 m=1 value=2f}
C {devices/lab_pin.sym} 3700 -310 0 0 {name=l298 lab=Q}
C {devices/lab_pin.sym} 3700 -250 0 0 {name=l299 lab=VSS}
