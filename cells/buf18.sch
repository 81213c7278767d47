v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf18.sch: carrier buffer, PD gating and on-time limit} -200 -520 0 0 0.3 0.3 {}
T {IN drives the bottom nfet of the NAND (M3, next to VSS), PDB the top one (M4, next to N1),
so in power-down a toggling IN moves only node x1, which has no path to VDDL.
pfets hvt for leakage at ff 85 C, except M10 and M12, which are on or carry no voltage in power-down.
L = 0.15 um except M7 (0.5), M17 (1) and M22 (1.3).} -200 -460 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=PD}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=PDG}
C {opin.sym} -120 -300 0 0 {name=p3 lab=A}
C {opin.sym} -120 -260 0 0 {name=p4 lab=AB}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -200 -180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -100 -20 100 {lab=PD}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDL}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
T {M1: minimum width, PDB switches
only on PD and PDG} -40 170 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=M8 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M7 L=0.5 W=4.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 -100 580 100 {lab=N1}
N 620 -70 620 70 {lab=N2}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=N2}
C {lab_pin.sym} 620 -130 0 1 {name=l23 lab=n8}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=VDDL}
C {lab_pin.sym} 620 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l26 lab=VSS}
T {M7/M8 with M13/M14: N2 = NOR(N1, TRIP), drives the TG
and the AB inverter. M7 is a thick-oxide nfet_g5v0d10v5
(4.7/0.5) driven at VDDL, with the thin M23 beside it:
A's fall slows at low VDDL and -40 C as ls25's Y rise
does, which holds the switch's duty from hot to cold.
M8/M14 hvt 7 um each in series (strength of one 3.5 um).} 540 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -100 0 0 {name=M10 L=0.15 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=M9 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 830 -100 830 100 {lab=N2}
N 870 -70 870 70 {lab=AB}
C {lab_pin.sym} 830 100 0 0 {name=l27 lab=N2}
C {lab_pin.sym} 870 70 0 1 {name=l28 lab=AB}
C {lab_pin.sym} 870 -130 0 1 {name=l29 lab=VDDL}
C {lab_pin.sym} 870 -100 0 1 {name=l30 lab=VDDL}
C {lab_pin.sym} 870 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 870 100 0 1 {name=l32 lab=VSS}
T {M9/M10: AB. M10 standard-Vt 4.85 um:
less load on N2 than an hvt of the same
drive. On in power-down (AB high), so
no leakage. M9 2.1 and M10 set AB's edges
against A's through the TG: skew 9 ps at
most on the drawn cell (10 ps allowed)} 810 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M12 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M11 L=0.15 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
matching the AB path. n 0.52, p 2.2 um standard-Vt
(no drain-source voltage in power-down).
Set on the drawn cell: with 1.5/1.5 A fell 19 ps ahead
of AB's rise at tt (N2's slow fall through M7
reaches AB only past the inverter's threshold).
A's and AB's tracks are kept apart: their
coupling counts twice on opposite edges and
slowed the weak TG's A most at fs_cold} 1060 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=M14 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=lt1 lab=TRIP}
C {lab_pin.sym} 620 -330 0 1 {name=lt2 lab=VDDL}
C {lab_pin.sym} 620 -270 0 1 {name=lt3 lab=n8}
C {lab_pin.sym} 620 -300 0 1 {name=lt4 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=M23 L=0.3 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 260 0 0 {name=lt9 lab=N1}
C {lab_pin.sym} 720 230 0 1 {name=lt10 lab=N2}
C {lab_pin.sym} 720 290 0 1 {name=lt11 lab=VSS}
C {lab_pin.sym} 720 260 0 1 {name=lt12 lab=VSS}
T {M23 0.8/0.3, thin oxide, beside M7: sets
how far A's fall slows at low VDDL and
-40 C. M7 alone puts the duty over 55 %
in a mismatch sample at ss, -40 C} 760 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 100 0 0 {name=lt5 lab=TRIP}
C {lab_pin.sym} 720 70 0 1 {name=lt6 lab=N2}
C {lab_pin.sym} 720 130 0 1 {name=lt7 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=lt8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=lt9 lab=N1}
C {lab_pin.sym} 1420 -130 0 1 {name=lt10 lab=VDDL}
C {lab_pin.sym} 1420 -70 0 1 {name=lt11 lab=r1}
C {lab_pin.sym} 1420 -100 0 1 {name=lt12 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 30 0 0 {name=M22 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 0 0 1 {name=lt13 lab=r1}
C {lab_pin.sym} 1420 60 0 1 {name=lt14 lab=T}
C {lab_pin.sym} 1380 30 0 0 {name=lt15 lab=VSS}
C {lab_pin.sym} 1420 30 0 1 {name=lt40 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=lt16 lab=N1}
C {lab_pin.sym} 1420 170 0 1 {name=lt17 lab=T}
C {lab_pin.sym} 1420 230 0 1 {name=lt18 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=lt19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 100 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 100 0 0 {name=lt20 lab=T}
C {lab_pin.sym} 1570 70 0 1 {name=lt21 lab=VSS}
C {lab_pin.sym} 1570 130 0 1 {name=lt22 lab=VSS}
C {lab_pin.sym} 1570 100 0 1 {name=lt23 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -100 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=lt24 lab=T}
C {lab_pin.sym} 1720 -130 0 1 {name=lt25 lab=VDDL}
C {lab_pin.sym} 1720 -70 0 1 {name=lt26 lab=TB}
C {lab_pin.sym} 1720 -100 0 1 {name=lt27 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=lt28 lab=T}
C {lab_pin.sym} 1720 70 0 1 {name=lt29 lab=TB}
C {lab_pin.sym} 1720 130 0 1 {name=lt30 lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=lt31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -100 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1880 -100 0 0 {name=lt32 lab=TB}
C {lab_pin.sym} 1920 -130 0 1 {name=lt33 lab=VDDL}
C {lab_pin.sym} 1920 -70 0 1 {name=lt34 lab=TRIP}
C {lab_pin.sym} 1920 -100 0 1 {name=lt35 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=lt36 lab=TB}
C {lab_pin.sym} 1920 70 0 1 {name=lt37 lab=TRIP}
C {lab_pin.sym} 1920 130 0 1 {name=lt38 lab=VSS}
C {lab_pin.sym} 1920 100 0 1 {name=lt39 lab=VSS}
T {On-time limit (design review L4, P2, E1, E2). It times N1, the
PD-gated carrier (low while IN is high and PD low; held high in
power-down, so the timer is static there and draws only leakage).
While N1 is low, M15 charges T through M22 into M17, M22's channel and
the sense inverter's gates; when T passes M18/M19's threshold, TRIP
rises and N2 = NOR(N1, TRIP) takes A low. TRIP holds for as long as N1
stays low: one gate pulse per stuck period, never a re-armed train.
N1's rise empties T through M16 (0.42 um, under 0.2 ns).
M22: pfet_01v8_hvt 0.42/1.3 um, gate at VSS, the timing resistor.
1.3 um, not the 2.8 um of the first circuit: the drawn T net
carries about 6 fF of wiring (mostly to VSS), as much as the
timing capacitance it was sized for, and doubled the trip on the
extracted cell (5.4 against 2.8 ns of A pulse at tt). At 1.3 um
the drawn cell's A pulse is 2.78 / 1.73 / 4.55 ns at tt / ff -40 C /
ss_hot, within 0.1-0.2 ns of the first circuit's schematic; the trip
times below are the first circuit's.
A MOS channel, so the models carry its temperature behaviour, and it
is fastest where the drain is most at risk (ff, -40 C, 1.98 V). 2.8 um:
the gate pulse ends after 1.65 ns at ff, -40 C (the drain then stays
under 4.7 V for any stuck length) and 4.1 ns at ss_hot, against 1.2 ns
in normal running. At 2.6 um the sense inverter's output fell to
1.46 V in a normal cycle at ff, -40 C (1.76 V at 2.8 um).
M18 2 um against M19 0.42 um: a low threshold, met while T still
ramps steeply, so mismatch moves the trip 0.02 ns (sigma), not 0.09 ns
as with 0.42 um. M17 1 x 1 um nfet_01v8 as a capacitor.} 1380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -600 -100 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l42 lab=pdm}
C {lab_pin.sym} -620 -100 0 0 {name=l43 lab=PDG}
C {lab_pin.sym} -580 -130 0 1 {name=l44 lab=pdm}
C {lab_pin.sym} -580 -100 0 1 {name=l45 lab=VDDL}
C {lab_pin.sym} -580 -70 0 1 {name=l46 lab=PDB}
C {lab_pin.sym} -620 100 0 0 {name=l47 lab=PDG}
C {lab_pin.sym} -580 70 0 1 {name=l48 lab=PDB}
C {lab_pin.sym} -580 130 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -580 100 0 1 {name=l50 lab=VSS}
T {M1/M2 with M24/M25: PDB = NOR(PD, PDG), static.
The series pfets are 0.84 um each: PDB rises
only when the sequencer releases the gate.} -640 170 0 0 0.2 0.2 {}
