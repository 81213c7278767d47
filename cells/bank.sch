v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank: binary shunt trim bank on the switch drain (D TRIM3 TRIM2 TRIM1 TRIM0 VSS VDDL).} -600 -420 0 0 0.3 0.3 {}
T {Unit cell: cap_mim_m3_1 W = L = 2.7 um, 16.2 fF at tt (2 fF/um^2 area plus 0.19 fF/um edge; the kit allows 1 um).} -600 -390 0 0 0.2 0.2 {}
T {Bit k = 2^k units (MF), LSB one unit: 13 fF on-off step = 3.1 % of the 420 fF total shunt (limit 4 %); span 210 fF = +-25 %.} -600 -370 0 0 0.2 0.2 {}
T {First sizes: the sizing script sets the unit W/L, the fixed MF and the switch width per unit (6 um); edit them here, keeping} -600 -350 0 0 0.2 0.2 {}
T {every MIM the same unit W/L and each switch W = 6 um x units, nf = units x 2 (3 um fingers, shared drains).} -600 -330 0 0 0.2 0.2 {}
T {Off bit: its bottom plate BPk follows about 0.85 of the drain swing; Rk holds its mean at VDDL so it never goes below 0 V.} -600 -310 0 0 0.2 0.2 {}
T {Rk returns to TRIMBk, the bit's inverted trim level: no static current whether the bit is on or off.} -600 -290 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -600 -110 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -600 -50 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -600 0 0 0 {name=p6 lab=VSS}
C {iopin.sym} -600 30 0 0 {name=p7 lab=VDDL}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -150 0 0 {name=CF model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
T {fixed part, always on: 1 unit = 16 fF; with the pad, switch and wiring} -420 -60 0 0 0.2 0.2 {}
T {the board's 360 fF total is met near code 8 (sizing report)} -420 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -200 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -300 -200 -300 -180 {lab=D}
N -300 -120 -300 -100 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=C0 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
T {bit 0: 1 unit} 20 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -200 0 0 {name=l10 sig_type=std_logic lab=D}
N 0 -200 0 -180 {lab=D}
N 0 -120 0 -70 {lab=BP0}
N 0 -70 0 -30 {lab=BP0}
C {lab_pin.sym} 0 -70 2 0 {name=l0bp sig_type=std_logic lab=BP0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 0 0 0 {name=M0 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {6 um/unit: Q_on 36 at 400 MHz, tt, 1.8 V gate} -60 70 0 0 0.2 0.2 {}
T {(Q >= 30); its drain C sets the off C} -60 90 0 0 0.2 0.2 {}
N -40 0 -80 0 {lab=TRIM0}
C {lab_pin.sym} -80 0 0 0 {name=l11 sig_type=std_logic lab=TRIM0}
N 0 30 0 60 {lab=VSS}
C {lab_pin.sym} 0 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 0 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -60 0 0 {name=R0 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {xhigh_po 0.35 x 90 um, 0.52 Mohm: 1/6 of the high_po} 120 -120 0 0 0.2 0.2 {}
T {area and substrate C (which would add 8 fF to an} 120 -100 0 0 0.2 0.2 {}
T {off bit); loss k^2 V^2/2R < 0.15 %/bit; tau >> 2.5 ns} 120 -80 0 0 0.2 0.2 {}
N 100 -110 100 -90 {lab=BP0}
C {lab_pin.sym} 100 -110 0 0 {name=l14 sig_type=std_logic lab=BP0}
N 100 -30 100 0 {lab=TRIMB0}
C {lab_pin.sym} 100 0 2 0 {name=l15 sig_type=std_logic lab=TRIMB0}
N 80 -60 60 -60 {lab=VSS}
C {lab_pin.sym} 60 -60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static inverter: minimum width, L = 1 um} 240 250 0 0 0.2 0.2 {}
T {for low leakage (loads only Rk)} 240 270 0 0 0.2 0.2 {}
N 220 150 220 170 {lab=TRIMB0}
N 220 170 220 190 {lab=TRIMB0}
N 220 170 260 170 {lab=TRIMB0}
C {lab_pin.sym} 260 170 2 0 {name=l17 sig_type=std_logic lab=TRIMB0}
N 180 120 180 170 {lab=TRIM0}
N 180 170 180 220 {lab=TRIM0}
N 140 170 180 170 {lab=TRIM0}
C {lab_pin.sym} 140 170 0 0 {name=l18 sig_type=std_logic lab=TRIM0}
N 220 70 220 90 {lab=VDDL}
C {lab_pin.sym} 220 70 0 0 {name=l19 sig_type=std_logic lab=VDDL}
N 220 120 260 120 {lab=VDDL}
C {lab_pin.sym} 260 120 2 0 {name=l20 sig_type=std_logic lab=VDDL}
N 220 250 220 270 {lab=VSS}
C {lab_pin.sym} 220 270 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 220 220 260 220 {lab=VSS}
C {lab_pin.sym} 260 220 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=C1 model=cap_mim_m3_1 W=2.7 L=2.7 MF=2 spiceprefix=X}
T {bit 1: 2 units} 420 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -200 0 0 {name=l30 sig_type=std_logic lab=D}
N 400 -200 400 -180 {lab=D}
N 400 -120 400 -70 {lab=BP1}
N 400 -70 400 -30 {lab=BP1}
C {lab_pin.sym} 400 -70 2 0 {name=l1bp sig_type=std_logic lab=BP1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 0 0 0 {name=M1 L=0.5 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {2 x 6 um} 340 70 0 0 0.2 0.2 {}
N 360 0 320 0 {lab=TRIM1}
C {lab_pin.sym} 320 0 0 0 {name=l31 sig_type=std_logic lab=TRIM1}
N 400 30 400 60 {lab=VSS}
C {lab_pin.sym} 400 60 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 400 0 440 0 {lab=VSS}
C {lab_pin.sym} 440 0 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -60 0 0 {name=R1 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 500 -110 500 -90 {lab=BP1}
C {lab_pin.sym} 500 -110 0 0 {name=l34 sig_type=std_logic lab=BP1}
N 500 -30 500 0 {lab=TRIMB1}
C {lab_pin.sym} 500 0 2 0 {name=l35 sig_type=std_logic lab=TRIMB1}
N 480 -60 460 -60 {lab=VSS}
C {lab_pin.sym} 460 -60 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 150 620 170 {lab=TRIMB1}
N 620 170 620 190 {lab=TRIMB1}
N 620 170 660 170 {lab=TRIMB1}
C {lab_pin.sym} 660 170 2 0 {name=l37 sig_type=std_logic lab=TRIMB1}
N 580 120 580 170 {lab=TRIM1}
N 580 170 580 220 {lab=TRIM1}
N 540 170 580 170 {lab=TRIM1}
C {lab_pin.sym} 540 170 0 0 {name=l38 sig_type=std_logic lab=TRIM1}
N 620 70 620 90 {lab=VDDL}
C {lab_pin.sym} 620 70 0 0 {name=l39 sig_type=std_logic lab=VDDL}
N 620 120 660 120 {lab=VDDL}
C {lab_pin.sym} 660 120 2 0 {name=l40 sig_type=std_logic lab=VDDL}
N 620 250 620 270 {lab=VSS}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 620 220 660 220 {lab=VSS}
C {lab_pin.sym} 660 220 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=C2 model=cap_mim_m3_1 W=2.7 L=2.7 MF=4 spiceprefix=X}
T {bit 2: 4 units} 820 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -200 0 0 {name=l50 sig_type=std_logic lab=D}
N 800 -200 800 -180 {lab=D}
N 800 -120 800 -70 {lab=BP2}
N 800 -70 800 -30 {lab=BP2}
C {lab_pin.sym} 800 -70 2 0 {name=l2bp sig_type=std_logic lab=BP2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=M2 L=0.5 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 x 6 um} 740 70 0 0 0.2 0.2 {}
N 760 0 720 0 {lab=TRIM2}
C {lab_pin.sym} 720 0 0 0 {name=l51 sig_type=std_logic lab=TRIM2}
N 800 30 800 60 {lab=VSS}
C {lab_pin.sym} 800 60 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 800 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -60 0 0 {name=R2 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 900 -110 900 -90 {lab=BP2}
C {lab_pin.sym} 900 -110 0 0 {name=l54 sig_type=std_logic lab=BP2}
N 900 -30 900 0 {lab=TRIMB2}
C {lab_pin.sym} 900 0 2 0 {name=l55 sig_type=std_logic lab=TRIMB2}
N 880 -60 860 -60 {lab=VSS}
C {lab_pin.sym} 860 -60 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 150 1020 170 {lab=TRIMB2}
N 1020 170 1020 190 {lab=TRIMB2}
N 1020 170 1060 170 {lab=TRIMB2}
C {lab_pin.sym} 1060 170 2 0 {name=l57 sig_type=std_logic lab=TRIMB2}
N 980 120 980 170 {lab=TRIM2}
N 980 170 980 220 {lab=TRIM2}
N 940 170 980 170 {lab=TRIM2}
C {lab_pin.sym} 940 170 0 0 {name=l58 sig_type=std_logic lab=TRIM2}
N 1020 70 1020 90 {lab=VDDL}
C {lab_pin.sym} 1020 70 0 0 {name=l59 sig_type=std_logic lab=VDDL}
N 1020 120 1060 120 {lab=VDDL}
C {lab_pin.sym} 1060 120 2 0 {name=l60 sig_type=std_logic lab=VDDL}
N 1020 250 1020 270 {lab=VSS}
C {lab_pin.sym} 1020 270 0 0 {name=l61 sig_type=std_logic lab=VSS}
N 1020 220 1060 220 {lab=VSS}
C {lab_pin.sym} 1060 220 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=C3 model=cap_mim_m3_1 W=2.7 L=2.7 MF=8 spiceprefix=X}
T {bit 3: 8 units} 1220 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -200 0 0 {name=l70 sig_type=std_logic lab=D}
N 1200 -200 1200 -180 {lab=D}
N 1200 -120 1200 -70 {lab=BP3}
N 1200 -70 1200 -30 {lab=BP3}
C {lab_pin.sym} 1200 -70 2 0 {name=l3bp sig_type=std_logic lab=BP3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 0 0 0 {name=M3 L=0.5 W=48 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {8 x 6 um} 1140 70 0 0 0.2 0.2 {}
N 1160 0 1120 0 {lab=TRIM3}
C {lab_pin.sym} 1120 0 0 0 {name=l71 sig_type=std_logic lab=TRIM3}
N 1200 30 1200 60 {lab=VSS}
C {lab_pin.sym} 1200 60 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 1200 0 1240 0 {lab=VSS}
C {lab_pin.sym} 1240 0 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -60 0 0 {name=R3 L=90 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1300 -110 1300 -90 {lab=BP3}
C {lab_pin.sym} 1300 -110 0 0 {name=l74 sig_type=std_logic lab=BP3}
N 1300 -30 1300 0 {lab=TRIMB3}
C {lab_pin.sym} 1300 0 2 0 {name=l75 sig_type=std_logic lab=TRIMB3}
N 1280 -60 1260 -60 {lab=VSS}
C {lab_pin.sym} 1260 -60 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 120 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 150 1420 170 {lab=TRIMB3}
N 1420 170 1420 190 {lab=TRIMB3}
N 1420 170 1460 170 {lab=TRIMB3}
C {lab_pin.sym} 1460 170 2 0 {name=l77 sig_type=std_logic lab=TRIMB3}
N 1380 120 1380 170 {lab=TRIM3}
N 1380 170 1380 220 {lab=TRIM3}
N 1340 170 1380 170 {lab=TRIM3}
C {lab_pin.sym} 1340 170 0 0 {name=l78 sig_type=std_logic lab=TRIM3}
N 1420 70 1420 90 {lab=VDDL}
C {lab_pin.sym} 1420 70 0 0 {name=l79 sig_type=std_logic lab=VDDL}
N 1420 120 1460 120 {lab=VDDL}
C {lab_pin.sym} 1460 120 2 0 {name=l80 sig_type=std_logic lab=VDDL}
N 1420 250 1420 270 {lab=VSS}
C {lab_pin.sym} 1420 270 0 0 {name=l81 sig_type=std_logic lab=VSS}
N 1420 220 1460 220 {lab=VSS}
C {lab_pin.sym} 1460 220 2 0 {name=l82 sig_type=std_logic lab=VSS}
