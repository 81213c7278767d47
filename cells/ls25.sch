v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls25.sch: cross-coupled level shifter, VDDL to VDDG} -200 -520 0 0 0.3 0.3 {}
T {All L = 0.5 um except M5. Pull-down to pull-up strength at fs, -40 C, 1.62 V in, 2.7 V rail, Vds = 1.35 V:
nfet 61 uA/um at Vgs 1.62 V, pfet 108 uA/um at Vsg 2.7 V, so 4 um against 1.0 um gives 2.3 (at least 2).} -200 -460 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=AB}
C {opin.sym} -120 -300 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VDDG}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M3 L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -70 20 70 {lab=YB}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=YB}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=VDDG}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=VDDG}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
T {M1/M2 4 um: strength 2.3 over the
1.0 um pull-ups at fs -40 C (R5);
their gates are the A/AB load (about 6 fF).
6/1.5 um cost 0.05 mW more on VDDG} -40 170 0 0 0.2 0.2 {}
T {M3/M4 1.0 um: as strong as the ratio
allows, for Y's rise (the slow edge);
drv_pre's first stage makes up its delay} -40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=M4 L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 320 -70 320 70 {lab=Y}
C {lab_pin.sym} 320 70 0 1 {name=l8 lab=Y}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=YB}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VDDG}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDDG}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 100 0 0 {name=M5 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 500 100 0 0 {name=l16 lab=YB}
C {lab_pin.sym} 540 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l18 lab=VSS}
T {M5: Y's pull-down gated by YB (R8).
With A and AB both low (VDDL missing), YB
rises with VDDG through M3 (Y low), M5
holds Y low and M4 stays off: G parked low.
Gated by YB it is off whenever Y is high,
so it draws no static current (gated by
VDDG, 0.84/4 drew 24 uA while Y was high,
0.03 mW at tt, and fought M4 on Y's rise).
0.84/1: it turns off with YB's fall in
the first part of Y's rise.} 480 170 0 0 0.2 0.2 {}
