v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf18: carrier buffer on VDDL. A = IN AND NOT PD, AB its complement.
PD = 1 holds N1 high through M6, so A low and G parked low; an idle-low IN does the same.
IN drives the bottom nfet of the NAND (M3, next to VSS), PDB the top one (M4, next to N1):
in power-down a toggling IN moves only node x1, which has no path to VDDL.
pfets are hvt for leakage at ff 85 C; all L = 0.15 um.} -200 -460 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=PD}
C {opin.sym} -120 -300 0 0 {name=p3 lab=A}
C {opin.sym} -120 -260 0 0 {name=p4 lab=AB}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -200 -180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -100 -20 100 {lab=PD}
N 20 -70 20 70 {lab=PDB}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDL}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
T {M1/M2: static PD inverter,
minimum width: it switches only on PD} -40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 130 320 170 {lab=x1}
C {lab_pin.sym} 320 170 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 280 -100 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 400 -100 0 0 {name=l8 lab=PDB}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=PDB}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VDDL}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDDL}
C {lab_pin.sym} 440 -130 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 440 -100 0 1 {name=l14 lab=VDDL}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 440 -70 0 1 {name=l16 lab=N1}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 320 100 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=l20 lab=VSS}
T {NAND, N1 = NOT A. M3/M5 1.5 um: IN takes
3.7 fF at tt (limit 10 fF). M6 only holds N1
in power-down: minimum width. M4 next to
N1 so that PD = 1 isolates x1 from N1.} 260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 -100 580 100 {lab=N1}
N 620 -70 620 70 {lab=N2}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=N2}
C {lab_pin.sym} 620 -130 0 1 {name=l23 lab=VDDL}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VDDL}
C {lab_pin.sym} 620 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l26 lab=VSS}
T {M7/M8: drives the TG and the AB
inverter, fan-out about 3} 560 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 -100 0 0 {name=M10 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 830 -100 830 100 {lab=N2}
N 870 -70 870 70 {lab=AB}
C {lab_pin.sym} 830 100 0 0 {name=l27 lab=N2}
C {lab_pin.sym} 870 70 0 1 {name=l28 lab=AB}
C {lab_pin.sym} 870 -130 0 1 {name=l29 lab=VDDL}
C {lab_pin.sym} 870 -100 0 1 {name=l30 lab=VDDL}
C {lab_pin.sym} 870 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 870 100 0 1 {name=l32 lab=VSS}
T {M9/M10: AB. The hvt pfet is 4x the
nfet so that AB rises with A's fall
through the TG (skew under 10 ps)} 810 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -100 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1080 100 0 0 {name=l34 lab=VDDL}
C {lab_pin.sym} 1120 -130 0 1 {name=l35 lab=N2}
C {lab_pin.sym} 1120 -70 0 1 {name=l36 lab=A}
C {lab_pin.sym} 1120 -100 0 1 {name=l37 lab=VDDL}
C {lab_pin.sym} 1120 70 0 1 {name=l38 lab=A}
C {lab_pin.sym} 1120 130 0 1 {name=l39 lab=N2}
C {lab_pin.sym} 1120 100 0 1 {name=l40 lab=VSS}
T {M11/M12: always-on transmission gate,
A = N2 delayed by one inverter's delay,
matching the AB path} 1060 170 0 0 0.2 0.2 {}
