v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw.sch: Class-E switch, one 5 V nfet} -240 -220 0 0 0.3 0.3 {}
T {L = 0.5 um: the g5v0d10v5 minimum, least R_on for a 5 V drain rating (drain peaks 2.85-3.3 V)} 100 -80 0 0 0.2 0.2 {}
T {W = 160 um: model/sizing.py's design point, best overall efficiency with +1 dBm at tt} 100 -60 0 0 0.2 0.2 {}
T {R_on = 17.6 ohm at tt and V_GS 2.5 V. A wider switch loses more on the gate rail than it saves in conduction.} 100 -40 0 0 0.2 0.2 {}
T {nf = 10: 16 um fingers, even count, drains shared between finger pairs, sources outside} 100 -20 0 0 0.2 0.2 {}
T {W and nf are changed here only, with model/sizing.py, because the benches' threshold criterion reads W/L from this netlist.} 100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=160 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {iopin.sym} 20 -120 0 0 {name=p1 lab=D}
C {ipin.sym} -120 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 120 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 -120 20 -30 {lab=D}
N -120 0 -20 0 {lab=G}
N 20 30 20 120 {lab=VSS}
N 20 0 80 0 {lab=VSS}
