v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdrx.sch: PD receiver and VDDS detector on VDDL} -560 -680 0 0 0.3 0.3 {}
C {ipin.sym} -560 -560 0 0 {name=p1 lab=PD}
C {ipin.sym} -560 -530 0 0 {name=p2 lab=VDDS}
C {opin.sym} -480 -500 0 0 {name=p3 lab=PD_INT}
C {iopin.sym} -560 -470 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -420 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 -450 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -220 -420 0 0 {name=l2 lab=PD}
C {lab_pin.sym} -180 -390 0 1 {name=l3 lab=SP}
C {lab_pin.sym} -180 -420 0 1 {name=l4 lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l5 lab=SP}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=PD}
C {lab_pin.sym} -180 -270 0 1 {name=l7 lab=PDN}
C {lab_pin.sym} -180 -300 0 1 {name=l8 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MP3 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=SP}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=PDN}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} -200 -140 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l13 lab=PDN}
C {lab_pin.sym} -220 -140 0 0 {name=l14 lab=PD}
C {lab_pin.sym} -180 -110 0 1 {name=l15 lab=SN}
C {lab_pin.sym} -180 -140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -20 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -50 0 1 {name=l17 lab=SN}
C {lab_pin.sym} -220 -20 0 0 {name=l18 lab=PD}
C {lab_pin.sym} -180 10 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -180 -20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN3 L=0.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=VDDL}
C {lab_pin.sym} -20 -140 0 0 {name=l22 lab=PDN}
C {lab_pin.sym} 20 -110 0 1 {name=l23 lab=SN}
C {lab_pin.sym} 20 -140 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l25 lab=VDDL}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=VDDS}
C {lab_pin.sym} 520 -270 0 1 {name=l27 lab=NUP}
C {lab_pin.sym} 520 -300 0 1 {name=l28 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MDN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l29 lab=NUP}
C {lab_pin.sym} 480 -140 0 0 {name=l30 lab=VDDS}
C {lab_pin.sym} 520 -110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 -140 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=VDDL}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=NUP}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=UP}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MIN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l37 lab=UP}
C {lab_pin.sym} 780 -140 0 0 {name=l38 lab=NUP}
C {lab_pin.sym} 820 -110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -140 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=MAP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l41 lab=VDDL}
C {lab_pin.sym} 1080 -300 0 0 {name=l42 lab=PDN}
C {lab_pin.sym} 1120 -270 0 1 {name=l43 lab=PD_INT}
C {lab_pin.sym} 1120 -300 0 1 {name=l44 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=MAP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l45 lab=VDDL}
C {lab_pin.sym} 1280 -300 0 0 {name=l46 lab=UP}
C {lab_pin.sym} 1320 -270 0 1 {name=l47 lab=PD_INT}
C {lab_pin.sym} 1320 -300 0 1 {name=l48 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=MAN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l49 lab=PD_INT}
C {lab_pin.sym} 1080 -140 0 0 {name=l50 lab=PDN}
C {lab_pin.sym} 1120 -110 0 1 {name=l51 lab=XA}
C {lab_pin.sym} 1120 -140 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -20 0 0 {name=MAN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l53 lab=XA}
C {lab_pin.sym} 1080 -20 0 0 {name=l54 lab=UP}
C {lab_pin.sym} 1120 10 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 -20 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -20 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -50 0 0 {name=l57 lab=NUP}
C {lab_pin.sym} 640 10 0 0 {name=l58 lab=VSS}
T {Schmitt inverter on PD: PDN = NOT PD
MP1/MP2 2 um, MN1/MN2 0.84 um: the stacks
MN3 0.42/0.4 lifts SN: rising threshold
0.53-0.63 VDDL over the four corners
MP3 0.42/0.3 pulls SP down: falling threshold
0.42-0.48 VDDL, hysteresis 127-344 mV
Both inside JESD8-7's 0.35-0.65 VDDL.
MP2 standard Vt: with both pfets hvt the
falling threshold was 0.32 VDDL at ss, -40 C.
MP1 stays hvt, so the stack leaks as before.} -300 80 0 0 0.2 0.2 {}
T {VDDS detector: NUP high until VDDS is up
MDP pfet_01v8 1/0.15 against MDN 0.42/8:
VDDS threshold 0.61-0.75 VDDL. hvt gave 0.58-0.68,
lvt 0.77-0.85 with 411 nA on-state leakage at ff_hot.
MDN's few uA discharge CD (MIM 4 x 4 um, about
35 fF) slowly, so PD_INT falls 6-14 ns after VDDS
has reached 0.9 VDDL (wake bench): the delay
covers the rest of VDDS's rise. MDP recharges
NUP at once when VDDS falls.} 420 80 0 0 0.2 0.2 {}
T {MIP 0.42 hvt against MIN 0.84:
a low threshold, NUP must fall far} 760 -420 0 0 0.2 0.2 {}
T {PD_INT = NAND(PDN, UP), 0.84 um:
mod's PDB inverter, buf18's park,
the sequencer's PD (two inverters)
and about 150 um of wire, 40 fF
No static path: in power-down one
device of every stack is off, and
in the on state VDDS is within mV
of VDDL, so MDP is off.} 1080 80 0 0 0.2 0.2 {}
