v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_pre.sch: tapered inverters on the gate rail} -200 -530 0 0 0.3 0.3 {}
T {g5v0d10v5, L = 0.5 um, fan-out 2-4 a stage, largest where the capacitance is.
The first two stages are skewed to speed G's slow rising path (Y rise in ls25, the small output pfet)
and delay the falling one, which centres conduction duty at 50 % at the switch threshold.
Nfet totals avoid 15-20 um (model bin with negative pclm).} -200 -470 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -120 -300 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=VDDG}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 L=0.5 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 L=0.5 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -20 -100 -20 100 {lab=IN}
N 20 -70 20 70 {lab=o1}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=o1}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDG}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDG}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
T {stage 1, ls25's only load (about 3 fF).
p 0.6 weak: o1's late rise delays G's fall;
a pfet edge, it slows at fast-n/slow-p
and hot as G's pfet-driven rise does.
n 1.05: o1's fall, G's rise path; with
ls25's gated stack and stage 3's p 8 it
centres the switch's duty} -40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -100 0 0 {name=M4 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 100 0 0 {name=M3 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 230 -100 230 100 {lab=o1}
N 270 -70 270 70 {lab=o2}
C {lab_pin.sym} 230 100 0 0 {name=l7 lab=o1}
C {lab_pin.sym} 270 70 0 1 {name=l8 lab=o2}
C {lab_pin.sym} 270 -130 0 1 {name=l9 lab=VDDG}
C {lab_pin.sym} 270 -100 0 1 {name=l10 lab=VDDG}
C {lab_pin.sym} 270 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l12 lab=VSS}
T {stage 2. n 3 strong: o2's fall (G-fall
path) is quick once o1 crosses, which
sets the duty's centre; p 2.8 for
o2's rise (G-rise path)} 210 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=M5 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 480 -100 480 100 {lab=o2}
N 520 -70 520 70 {lab=OUT}
C {lab_pin.sym} 480 100 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 520 70 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=VDDG}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=VDDG}
C {lab_pin.sym} 520 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l18 lab=VSS}
T {stage 3 drives drv_out's 45 um (about 70 fF).
p 8: OUT's rise is G's fall, the turn-off edge:
at p 5 drv_out's slow input set the drawn
driver's fall at ss_hot to 367 ps (row 350);
p 8 gives 316 ps and lets drv_out's n be 22.
n 5: OUT's fall, G's rise (rise 660 ps at
ss_hot, row 700). Each size here moves the
duty at every corner (pa bench, extracted).} 460 170 0 0 0.2 0.2 {}
