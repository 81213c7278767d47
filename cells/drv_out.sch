v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_out.sch: asymmetric last inverter into the switch gate} -200 -470 0 0 0.3 0.3 {}
T {Fan-out 5.5 into G (266 fF at 0 V drain, 242 fF at 0.8 V): the gate rail's power is mostly
C V^2 f of G and of this stage's input, so the stage is as small as overall efficiency allows.
Drawn and extracted (core_drv): G fall 244 ps at tt, 316 ps at ss_hot, rise 505 / 660 ps.
p/n = 23/22 with drv_pre's skew sets conduction duty to about 52 % at tt.} -200 -420 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -120 -300 0 0 {name=p2 lab=G}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=VDDG}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 L=0.5 W=23 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 L=0.5 W=22 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -20 -100 -20 100 {lab=IN}
N 20 -70 20 70 {lab=G}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=G}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDDG}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDG}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
T {M1 n 22 um (4 x 5.5): turn-off, fed by
drv_pre's p 8. 56 um gave a 178 ps fall
at ss_hot but cost 0.35 mW more on VDDG
than it saved at the drain. 14 um cost
ss_hot's turn-on voltage. Totals of
15-20 um avoided (model bin)} -40 170 0 0 0.2 0.2 {}
T {M2 p 23 um (4 x 5.75): zero-voltage
turn-on, slow rise allowed, sets duty.
20 um rose in 746 ps at ss_hot (limit 700)} -40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=VDDG}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=VSS}
T {C1: VDDG decoupling over the driver,
5 x 30x30 um, about 9 pF (23 pC at 2.5 V),
28 x the 0.81 pC drv_out draws a cycle
at tt (at least 20 x)} 330 -20 0 0 0.2 0.2 {}
