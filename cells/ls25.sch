v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls25.sch: cross-coupled level shifter, VDDL to VDDG} -200 -560 0 0 0.3 0.3 {}
T {All L = 0.5 um. Y's pull-up is a stack: M4 (gate YB) under M7 (gate AB). With AB high M7 sees only
VDDG - VDDL (0.68-1.08 V), so M2 pulls Y down against a nearly open stack, and with AB low M7 is fully on
and Y rises through two wide pfets. YB's side keeps one small ungated pull-up.} -200 -500 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=AB}
C {opin.sym} -120 -300 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VDDG}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M3 L=0.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -70 20 70 {lab=YB}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=VDDG}
C {lab_pin.sym} 20 -100 0 1 {name=l6 lab=VDDG}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=YB}
C {lab_pin.sym} -20 100 0 0 {name=l8 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -220 0 0 {name=M7 L=0.5 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=M4 L=0.5 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M2 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 320 -70 320 70 {lab=Y}
N 320 -190 320 -130 {lab=PY}
C {lab_pin.sym} 280 -220 0 0 {name=l11 lab=AB}
C {lab_pin.sym} 320 -250 0 1 {name=l12 lab=VDDG}
C {lab_pin.sym} 320 -220 0 1 {name=l13 lab=VDDG}
C {lab_pin.sym} 320 -160 0 1 {name=l14 lab=PY}
C {lab_pin.sym} 280 -100 0 0 {name=l15 lab=YB}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=VDDG}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=AB}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 100 0 0 {name=M5 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 500 100 0 0 {name=l22 lab=YB}
C {lab_pin.sym} 540 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l24 lab=VSS}
T {M1/M2 2.5 um: M1 flips YB against the
0.7 um M3. At fs, -40 C, 1.62 V in, 2.7 V
rail, Vds 1.35 V: nfet 61 uA/um, pfet
108 uA/um, strength 2.0 (at least 2).
M2 fights only the gated stack} -40 170 0 0 0.2 0.2 {}
T {M3 0.7 um: YB's rise after Y falls;
not on the duty's path. Ungated, so A
carries no pfet gate: one there couples A
up with the VDDG ramp when VDDL is missing
and M1 then pulls YB down} -40 -230 0 0 0.2 0.2 {}
T {M4/M7 2.2 um each: Y's rise, the slow
edge (about 0.5 ns at tt). Gated by AB,
the stack is nearly open while M2 pulls
Y down: 0.13 mW from VDDG at ss, 85 C
with 2.7 V and 1.98 V rails} 260 -400 0 0 0.2 0.2 {}
T {M5 1.5/0.5: Y's pull-down gated by YB (R8).
With A and AB both low (VDDL missing) both
pull-ups conduct while VDDG ramps; M5 takes Y
down once YB passes its threshold, so G stays
parked. The wide Y stack outruns 0.84/1 there.
Gated by YB it is off whenever Y is high.} 480 170 0 0 0.2 0.2 {}
