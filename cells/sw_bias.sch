v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -520 0 0 {name=p3 lab=PB}
C {devices/opin.sym} 0 -480 0 0 {name=p4 lab=VR}
C {devices/opin.sym} 0 -440 0 0 {name=p5 lab=NB}
C {devices/opin.sym} 0 -400 0 0 {name=p6 lab=NBA}
C {devices/opin.sym} 0 -360 0 0 {name=p7 lab=LTOP}
C {devices/opin.sym} 0 -320 0 0 {name=p8 lab=LBOT}
C {devices/opin.sym} 0 -280 0 0 {name=p9 lab=TTOP}
C {devices/opin.sym} 0 -240 0 0 {name=p10 lab=TBOT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP_PASS L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l11 sig_type=std_logic lab=REF_TOP}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {mirror unit, low overdrive keeps PB above 0.3 V at ss} 240 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MP_LTOP L=1 W=320 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l15 sig_type=std_logic lab=LTOP}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l17 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {20 units for I_LAD} 540 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MP_TTOP L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l19 sig_type=std_logic lab=TTOP}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l21 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {one unit for I_TRIM} 840 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MP_NB L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l23 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l25 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {one unit, feeds the nfet mirror} 1140 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MP_NBA L=1 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l27 sig_type=std_logic lab=NBA}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l29 sig_type=std_logic lab=PB_FILTERED}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {about 4 uA share of NBA that follows I_REF} 1440 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -800 0 0 {name=R_FILTER1 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l31 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l32 sig_type=std_logic lab=FILTER1}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {filter, 4 x 185 um, keeps PB swings off NBA} 1320 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -800 0 0 {name=R_FILTER2 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -830 0 0 {name=l34 sig_type=std_logic lab=FILTER1}
C {devices/lab_pin.sym} 1360 -770 0 0 {name=l35 sig_type=std_logic lab=FILTER2}
C {devices/lab_pin.sym} 1340 -800 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 -800 0 0 {name=R_FILTER3 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l37 sig_type=std_logic lab=FILTER2}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l38 sig_type=std_logic lab=FILTER3}
C {devices/lab_pin.sym} 1400 -800 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 -800 0 0 {name=R_FILTER4 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -830 0 0 {name=l40 sig_type=std_logic lab=FILTER3}
C {devices/lab_pin.sym} 1480 -770 0 0 {name=l41 sig_type=std_logic lab=PB_FILTERED}
C {devices/lab_pin.sym} 1460 -800 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -800 0 0 {name=C_FILTER model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -830 0 0 {name=l43 sig_type=std_logic lab=PB_FILTERED}
C {devices/lab_pin.sym} 1600 -770 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {corner near 100 kHz, well below the loop crossover} 1620 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MP_FLOOR L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l45 sig_type=std_logic lab=NBA}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {long and narrow, about 2 uA floor whenever VDD is up} 1740 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MN_NB L=1 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l49 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l51 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {mirror unit, four fingers so its diffusion sharing matches MN_LBOT} 1140 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MN_LBOT L=1 W=200 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l53 sig_type=std_logic lab=LBOT}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l55 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {20 units for I_LAD} 540 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MN_TBOT L=1 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l57 sig_type=std_logic lab=TBOT}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l59 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {one unit for I_TRIM} 840 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MN_NBA L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l61 sig_type=std_logic lab=NBA}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l63 sig_type=std_logic lab=NBA}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {same as the op-amp tail device} 1440 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MN_START L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l65 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l67 sig_type=std_logic lab=START_GATE}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {start-up, pulls PB down past a dead op-amp while NB is low} 2040 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MP_START_PULLUP L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l69 sig_type=std_logic lab=START_GATE}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {weak pull-up, far below the sense current} 2040 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MN_START_SENSE L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l73 sig_type=std_logic lab=START_GATE}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l75 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {turns the start-up off once I_REF flows} 2340 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -300 0 0 {name=R_SENSE1 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l77 sig_type=std_logic lab=REF_TOP}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l78 sig_type=std_logic lab=SENSE1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {sense filter, 4 x 185 um, carries no DC current} 120 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -300 0 0 {name=R_SENSE2 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l80 sig_type=std_logic lab=SENSE1}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l81 sig_type=std_logic lab=SENSE2}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -300 0 0 {name=R_SENSE3 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l83 sig_type=std_logic lab=SENSE2}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l84 sig_type=std_logic lab=SENSE3}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 -300 0 0 {name=R_SENSE4 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l86 sig_type=std_logic lab=SENSE3}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l87 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C_SENSE model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l89 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l90 sig_type=std_logic lab=REF27}
T {VR follows the 3/30 tap above 1 MHz, which takes the pass gain out of the loop crossover} 220 -75 0 0 0.2 0.2 {}
T {R_REF, 30 units of the shared resistor in series, sets I_REF = VREF / R_REF} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 100 0 0 {name=R_REF1 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 70 0 0 {name=l91 sig_type=std_logic lab=REF_TOP}
C {devices/lab_pin.sym} 80 130 0 0 {name=l92 sig_type=std_logic lab=REF1}
C {devices/lab_pin.sym} 60 100 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 100 0 0 {name=R_REF2 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 70 0 0 {name=l94 sig_type=std_logic lab=REF1}
C {devices/lab_pin.sym} 160 130 0 0 {name=l95 sig_type=std_logic lab=REF2}
C {devices/lab_pin.sym} 140 100 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 100 0 0 {name=R_REF3 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 70 0 0 {name=l97 sig_type=std_logic lab=REF2}
C {devices/lab_pin.sym} 240 130 0 0 {name=l98 sig_type=std_logic lab=REF3}
C {devices/lab_pin.sym} 220 100 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 100 0 0 {name=R_REF4 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 70 0 0 {name=l100 sig_type=std_logic lab=REF3}
C {devices/lab_pin.sym} 320 130 0 0 {name=l101 sig_type=std_logic lab=REF4}
C {devices/lab_pin.sym} 300 100 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 100 0 0 {name=R_REF5 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l103 sig_type=std_logic lab=REF4}
C {devices/lab_pin.sym} 400 130 0 0 {name=l104 sig_type=std_logic lab=REF5}
C {devices/lab_pin.sym} 380 100 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 100 0 0 {name=R_REF6 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 70 0 0 {name=l106 sig_type=std_logic lab=REF5}
C {devices/lab_pin.sym} 480 130 0 0 {name=l107 sig_type=std_logic lab=REF6}
C {devices/lab_pin.sym} 460 100 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 100 0 0 {name=R_REF7 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 70 0 0 {name=l109 sig_type=std_logic lab=REF6}
C {devices/lab_pin.sym} 560 130 0 0 {name=l110 sig_type=std_logic lab=REF7}
C {devices/lab_pin.sym} 540 100 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 100 0 0 {name=R_REF8 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 70 0 0 {name=l112 sig_type=std_logic lab=REF7}
C {devices/lab_pin.sym} 640 130 0 0 {name=l113 sig_type=std_logic lab=REF8}
C {devices/lab_pin.sym} 620 100 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 100 0 0 {name=R_REF9 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l115 sig_type=std_logic lab=REF8}
C {devices/lab_pin.sym} 720 130 0 0 {name=l116 sig_type=std_logic lab=REF9}
C {devices/lab_pin.sym} 700 100 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 100 0 0 {name=R_REF10 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l118 sig_type=std_logic lab=REF9}
C {devices/lab_pin.sym} 800 130 0 0 {name=l119 sig_type=std_logic lab=REF10}
C {devices/lab_pin.sym} 780 100 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 100 0 0 {name=R_REF11 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 70 0 0 {name=l121 sig_type=std_logic lab=REF10}
C {devices/lab_pin.sym} 880 130 0 0 {name=l122 sig_type=std_logic lab=REF11}
C {devices/lab_pin.sym} 860 100 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 100 0 0 {name=R_REF12 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 70 0 0 {name=l124 sig_type=std_logic lab=REF11}
C {devices/lab_pin.sym} 960 130 0 0 {name=l125 sig_type=std_logic lab=REF12}
C {devices/lab_pin.sym} 940 100 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 100 0 0 {name=R_REF13 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l127 sig_type=std_logic lab=REF12}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l128 sig_type=std_logic lab=REF13}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 100 0 0 {name=R_REF14 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l130 sig_type=std_logic lab=REF13}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l131 sig_type=std_logic lab=REF14}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 100 0 0 {name=R_REF15 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l133 sig_type=std_logic lab=REF14}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l134 sig_type=std_logic lab=REF15}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 100 0 0 {name=R_REF16 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l136 sig_type=std_logic lab=REF15}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l137 sig_type=std_logic lab=REF16}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 100 0 0 {name=R_REF17 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l139 sig_type=std_logic lab=REF16}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l140 sig_type=std_logic lab=REF17}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 100 0 0 {name=R_REF18 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l142 sig_type=std_logic lab=REF17}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l143 sig_type=std_logic lab=REF18}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 100 0 0 {name=R_REF19 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l145 sig_type=std_logic lab=REF18}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l146 sig_type=std_logic lab=REF19}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 100 0 0 {name=R_REF20 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l148 sig_type=std_logic lab=REF19}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l149 sig_type=std_logic lab=REF20}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 100 0 0 {name=R_REF21 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l151 sig_type=std_logic lab=REF20}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l152 sig_type=std_logic lab=REF21}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 100 0 0 {name=R_REF22 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l154 sig_type=std_logic lab=REF21}
C {devices/lab_pin.sym} 1760 130 0 0 {name=l155 sig_type=std_logic lab=REF22}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1840 100 0 0 {name=R_REF23 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 70 0 0 {name=l157 sig_type=std_logic lab=REF22}
C {devices/lab_pin.sym} 1840 130 0 0 {name=l158 sig_type=std_logic lab=REF23}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 100 0 0 {name=R_REF24 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l160 sig_type=std_logic lab=REF23}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l161 sig_type=std_logic lab=REF24}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 100 0 0 {name=R_REF25 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l163 sig_type=std_logic lab=REF24}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l164 sig_type=std_logic lab=REF25}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 100 0 0 {name=R_REF26 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 70 0 0 {name=l166 sig_type=std_logic lab=REF25}
C {devices/lab_pin.sym} 2080 130 0 0 {name=l167 sig_type=std_logic lab=REF26}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2160 100 0 0 {name=R_REF27 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 70 0 0 {name=l169 sig_type=std_logic lab=REF26}
C {devices/lab_pin.sym} 2160 130 0 0 {name=l170 sig_type=std_logic lab=REF27}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 100 0 0 {name=R_REF28 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 70 0 0 {name=l172 sig_type=std_logic lab=REF27}
C {devices/lab_pin.sym} 2240 130 0 0 {name=l173 sig_type=std_logic lab=REF28}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2320 100 0 0 {name=R_REF29 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l175 sig_type=std_logic lab=REF28}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l176 sig_type=std_logic lab=REF29}
C {devices/lab_pin.sym} 2300 100 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 100 0 0 {name=R_REF30 L=5.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l178 sig_type=std_logic lab=REF29}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2600 -600 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 -630 0 0 {name=l181 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2700 -600 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 -630 0 0 {name=l183 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2700 -570 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2800 -600 0 0 {name=C3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 -630 0 0 {name=l185 sig_type=std_logic lab=NBA}
C {devices/lab_pin.sym} 2800 -570 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2900 -600 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 -630 0 0 {name=l187 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2900 -570 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3000 -600 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 -630 0 0 {name=l189 sig_type=std_logic lab=LTOP}
C {devices/lab_pin.sym} 3000 -570 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3100 -600 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3100 -630 0 0 {name=l191 sig_type=std_logic lab=LBOT}
C {devices/lab_pin.sym} 3100 -570 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3200 -600 0 0 {name=C7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3200 -630 0 0 {name=l193 sig_type=std_logic lab=TTOP}
C {devices/lab_pin.sym} 3200 -570 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3300 -600 0 0 {name=C8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3300 -630 0 0 {name=l195 sig_type=std_logic lab=TBOT}
C {devices/lab_pin.sym} 3300 -570 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3400 -600 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3400 -630 0 0 {name=l197 sig_type=std_logic lab=START_GATE}
C {devices/lab_pin.sym} 3400 -570 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3500 -600 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 -630 0 0 {name=l199 sig_type=std_logic lab=REF_TOP}
C {devices/lab_pin.sym} 3500 -570 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3600 -600 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 -630 0 0 {name=l201 sig_type=std_logic lab=PB_FILTERED}
C {devices/lab_pin.sym} 3600 -570 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {estimated wire loads} 2600 -680 0 0 0.3 0.3 {}
