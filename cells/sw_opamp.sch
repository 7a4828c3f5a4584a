v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 -280 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 0 -240 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=NBA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l7 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {lvt load, keeps STAGE1 above the pair at ss} 240 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l11 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l13 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {same as M3} 540 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l15 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l16 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {lvt for the 0.9 V common mode at ss, wide for gm} 240 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l19 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l21 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {same as M1} 540 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=M5 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -30 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 370 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 0 0 0 {name=l25 sig_type=std_logic lab=NBA}
C {devices/lab_pin.sym} 370 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {same as the NBA diode, so the tail copies it 1:1} 390 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=M6 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l29 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {lvt, sources the sink current plus 150 uA with STAGE1 above 0.6 V} 940 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7 L=1 W=192 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 30 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l33 sig_type=std_logic lab=NBA}
C {devices/lab_pin.sym} 920 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {24 NBA units, about 150 uA class-A sink at tt} 940 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -300 0 0 {name=RZ L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l35 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l36 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {one shared unit, puts the Miller zero in the left half plane} 720 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -150 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l38 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l39 sig_type=std_logic lab=OUT}
T {about 5 MHz unity gain, bottom plate on OUT} 720 -125 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -300 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l40 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 -300 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l42 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 -300 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l44 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 -300 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l46 sig_type=std_logic lab=MILLER}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 -300 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l48 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {estimated wire loads} 1100 -380 0 0 0.3 0.3 {}
