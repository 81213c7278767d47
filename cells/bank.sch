v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank.sch: binary MIM trim bank on the switch drain} -600 -560 0 0 0.3 0.3 {}
T {MIM unit 3.25 x 3.25 um, 23.1 fF at tt, for every MIM here (bit k has 2^k units as MF). Sized on the extracted bank (core_bank):} -600 -530 0 0 0.2 0.2 {}
T {steps 15.2-15.6 fF at tt, at most 3.24 % of the 483 fF total at code 8 (limit 4 %), 3.63 % at ss_hot, where the MIM is +16 %} -600 -510 0 0 0.2 0.2 {}
T {and the step +22 %. Range -25.7 / +22.3 % at tt. A larger unit widens the range, but the step must still meet 4 % at ss_hot} -600 -490 0 0 0.2 0.2 {}
T {with one fixed unit less after re-centring (3.90 % here, 3.99 % at 3.3 um).} -600 -470 0 0 0.2 0.2 {}
T {Switches 13 um per unit on bit 0 (nf = 2 x units), then 31.5, 72 and 152 um: each bit's drawn drop and bus add about 2 fF} -600 -450 0 0 0.2 0.2 {}
T {whatever its size, and the wide resistors have less edge per unit, so the extra drain junction evens the off-state C per unit.} -600 -430 0 0 0.2 0.2 {}
T {Bias resistors are 4 widths of one length (res_xhigh_po 0p35, 0p69, 1p41, 2p85, area x1, 2, 4, 8), and the pass pfet's W scales with the units.} -600 -410 0 0 0.2 0.2 {}
T {An off bit's BPk follows about 0.8 of the drain swing, and Rk holds its mean at VL (about 1.0-1.3 V), low enough that the plate} -600 -370 0 0 0.2 0.2 {}
T {stays under 5.0 V with a 5 V drain and high enough that it never goes below 0 V. An on bit's Mk grounds BPk, its pfet is off} -600 -350 0 0 0.2 0.2 {}
T {and TBk falls to 0 V through Rk. No static current flows in either state, so VL is loaded by junction leakage only.} -600 -330 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -140 0 0 {name=p2 lab=TRIM3}
C {ipin.sym} -600 -110 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -600 -50 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -600 0 0 0 {name=p6 lab=VSS}
C {iopin.sym} -600 30 0 0 {name=p7 lab=VDDL}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -150 0 0 {name=CF model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
T {fixed part, always on: MF = 1 unit (code 8 at tt, extracted core).} -440 -80 0 0 0.2 0.2 {}
T {One unit, about 25 fF with its wiring and 1.6 codes, re-centres the} -440 -60 0 0 0.2 0.2 {}
T {trim: both bank rows hold at MF = 0 and 2; finer: Ls, 1 nH about 0.15 code.} -440 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -200 0 0 {name=l1 sig_type=std_logic lab=D}
N -300 -200 -300 -180 {lab=D}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -300 -120 -300 -100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -320 200 0 0 {name=MLV L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -300 150 -300 170 {lab=VDDL}
C {lab_pin.sym} -300 150 0 0 {name=l3 sig_type=std_logic lab=VDDL}
N -380 200 -340 200 {lab=VDDL}
C {lab_pin.sym} -380 200 0 0 {name=l4 sig_type=std_logic lab=VDDL}
N -300 230 -300 260 {lab=VL}
C {lab_pin.sym} -300 260 2 0 {name=l5 sig_type=std_logic lab=VL}
N -300 200 -260 200 {lab=VSS}
C {lab_pin.sym} -260 200 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {VL: nfet_01v8 0.42/16 from VDDL, gate and drain at VDDL.} -560 280 0 0 0.2 0.2 {}
T {It carries only the off bits' junction leakage (pA to nA),} -560 300 0 0 0.2 0.2 {}
T {so VL sits a body-raised threshold in weak inversion below} -560 320 0 0 0.2 0.2 {}
T {VDDL: 1.24 V at tt, 1.31 V at ff_hot, 1.02-1.03 V at ss_hot, fs_cold.} -560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 440 0 0 {name=MCL L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 440 -340 440 {lab=VL}
C {lab_pin.sym} -380 440 0 0 {name=l7 sig_type=std_logic lab=VL}
N -300 390 -300 410 {lab=VSS}
C {lab_pin.sym} -300 390 0 0 {name=l8 sig_type=std_logic lab=VSS}
N -300 470 -300 490 {lab=VSS}
C {lab_pin.sym} -300 490 0 0 {name=l9 sig_type=std_logic lab=VSS}
N -300 440 -260 440 {lab=VSS}
C {lab_pin.sym} -260 440 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {MOS decoupling of VL, 100 um^2, about 0.8 pF: the off plates'} -560 520 0 0 0.2 0.2 {}
T {ripple current (up to 30 uA at code 0) moves VL by under 20 mV,} -560 540 0 0 0.2 0.2 {}
T {so the follower, which only sources, does not pump VL up.} -560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=C0 model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
T {bit 0: 1 unit} 220 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -200 0 0 {name=l11 sig_type=std_logic lab=D}
N 200 -200 200 -180 {lab=D}
N 200 -120 200 -70 {lab=BP0}
N 200 -70 200 -30 {lab=BP0}
C {lab_pin.sym} 200 -70 2 0 {name=l12 sig_type=std_logic lab=BP0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 0 0 0 {name=M0 L=0.5 W=13 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {13 um, nf = 2} 140 70 0 0 0.2 0.2 {}
T {13 um/unit: Q = 31 at ss_hot (1.62 V gate), 55 at tt} 140 90 0 0 0.2 0.2 {}
T {(Q >= 30 at 400 MHz); its drain, 5.3 fF, is most of the} 140 110 0 0 0.2 0.2 {}
T {off bit's capacitance} 140 130 0 0 0.2 0.2 {}
N 120 0 160 0 {lab=TRIM0}
C {lab_pin.sym} 120 0 0 0 {name=l13 sig_type=std_logic lab=TRIM0}
N 200 30 200 60 {lab=VSS}
C {lab_pin.sym} 200 60 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 200 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 -60 0 0 {name=R0 L=120 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 320 -110 320 -90 {lab=BP0}
C {lab_pin.sym} 320 -110 0 0 {name=l16 sig_type=std_logic lab=BP0}
N 320 -30 320 0 {lab=TB0}
C {lab_pin.sym} 320 0 2 0 {name=l17 sig_type=std_logic lab=TB0}
N 300 -60 280 -60 {lab=VSS}
C {lab_pin.sym} 280 -60 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {xhigh_po 0.35 x 120 um, about 0.9 Mohm; bit k} 340 -140 0 0 0.2 0.2 {}
T {the next width: half the resistance and} 340 -120 0 0 0.2 0.2 {}
T {twice the substrate C per bit. Loss at code 8} 340 -100 0 0 0.2 0.2 {}
T {about 0.4 % of the output; tau about 25 ns.} 340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 120 0 0 {name=MP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 70 440 90 {lab=VL}
C {lab_pin.sym} 440 70 0 0 {name=l19 sig_type=std_logic lab=VL}
N 440 150 440 170 {lab=TB0}
C {lab_pin.sym} 440 170 2 0 {name=l20 sig_type=std_logic lab=TB0}
N 380 120 400 120 {lab=TRIM0}
C {lab_pin.sym} 380 120 0 0 {name=l21 sig_type=std_logic lab=TRIM0}
N 440 120 480 120 {lab=VL}
C {lab_pin.sym} 480 120 2 0 {name=l22 sig_type=std_logic lab=VL}
T {pass pfet, body at VL: on when TRIM is low} 380 200 0 0 0.2 0.2 {}
T {(8 kohm at tt, 13 kohm at ss_hot, 1/70 of R0),} 380 220 0 0 0.2 0.2 {}
T {off when TRIM is high (V_GS = +0.6 V)} 380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=C1 model=cap_mim_m3_1 W=3.25 L=3.25 MF=2 spiceprefix=X}
T {bit 1: 2 units} 820 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -200 0 0 {name=l23 sig_type=std_logic lab=D}
N 800 -200 800 -180 {lab=D}
N 800 -120 800 -70 {lab=BP1}
N 800 -70 800 -30 {lab=BP1}
C {lab_pin.sym} 800 -70 2 0 {name=l24 sig_type=std_logic lab=BP1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=M1 L=0.5 W=31.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {31.5 um, nf = 4} 740 70 0 0 0.2 0.2 {}
N 720 0 760 0 {lab=TRIM1}
C {lab_pin.sym} 720 0 0 0 {name=l25 sig_type=std_logic lab=TRIM1}
N 800 30 800 60 {lab=VSS}
C {lab_pin.sym} 800 60 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 800 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 920 -60 0 0 {name=R1 L=120 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
N 920 -110 920 -90 {lab=BP1}
C {lab_pin.sym} 920 -110 0 0 {name=l28 sig_type=std_logic lab=BP1}
N 920 -30 920 0 {lab=TB1}
C {lab_pin.sym} 920 0 2 0 {name=l29 sig_type=std_logic lab=TB1}
N 900 -60 880 -60 {lab=VSS}
C {lab_pin.sym} 880 -60 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {xhigh_po 0.69 x 120 um} 940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 120 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1040 70 1040 90 {lab=VL}
C {lab_pin.sym} 1040 70 0 0 {name=l31 sig_type=std_logic lab=VL}
N 1040 150 1040 170 {lab=TB1}
C {lab_pin.sym} 1040 170 2 0 {name=l32 sig_type=std_logic lab=TB1}
N 980 120 1000 120 {lab=TRIM1}
C {lab_pin.sym} 980 120 0 0 {name=l33 sig_type=std_logic lab=TRIM1}
N 1040 120 1080 120 {lab=VL}
C {lab_pin.sym} 1080 120 2 0 {name=l34 sig_type=std_logic lab=VL}
T {W = 2 um} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -150 0 0 {name=C2 model=cap_mim_m3_1 W=3.25 L=3.25 MF=4 spiceprefix=X}
T {bit 2: 4 units} 1420 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -200 0 0 {name=l35 sig_type=std_logic lab=D}
N 1400 -200 1400 -180 {lab=D}
N 1400 -120 1400 -70 {lab=BP2}
N 1400 -70 1400 -30 {lab=BP2}
C {lab_pin.sym} 1400 -70 2 0 {name=l36 sig_type=std_logic lab=BP2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 0 0 0 {name=M2 L=0.5 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {72 um, nf = 8} 1340 70 0 0 0.2 0.2 {}
N 1320 0 1360 0 {lab=TRIM2}
C {lab_pin.sym} 1320 0 0 0 {name=l37 sig_type=std_logic lab=TRIM2}
N 1400 30 1400 60 {lab=VSS}
C {lab_pin.sym} 1400 60 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1400 0 1440 0 {lab=VSS}
C {lab_pin.sym} 1440 0 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1520 -60 0 0 {name=R2 L=120 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 1520 -110 1520 -90 {lab=BP2}
C {lab_pin.sym} 1520 -110 0 0 {name=l40 sig_type=std_logic lab=BP2}
N 1520 -30 1520 0 {lab=TB2}
C {lab_pin.sym} 1520 0 2 0 {name=l41 sig_type=std_logic lab=TB2}
N 1500 -60 1480 -60 {lab=VSS}
C {lab_pin.sym} 1480 -60 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {xhigh_po 1.41 x 120 um} 1540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 120 0 0 {name=MP2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1640 70 1640 90 {lab=VL}
C {lab_pin.sym} 1640 70 0 0 {name=l43 sig_type=std_logic lab=VL}
N 1640 150 1640 170 {lab=TB2}
C {lab_pin.sym} 1640 170 2 0 {name=l44 sig_type=std_logic lab=TB2}
N 1580 120 1600 120 {lab=TRIM2}
C {lab_pin.sym} 1580 120 0 0 {name=l45 sig_type=std_logic lab=TRIM2}
N 1640 120 1680 120 {lab=VL}
C {lab_pin.sym} 1680 120 2 0 {name=l46 sig_type=std_logic lab=VL}
T {W = 4 um} 1580 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -150 0 0 {name=C3 model=cap_mim_m3_1 W=3.25 L=3.25 MF=8 spiceprefix=X}
T {bit 3: 8 units} 2020 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -200 0 0 {name=l47 sig_type=std_logic lab=D}
N 2000 -200 2000 -180 {lab=D}
N 2000 -120 2000 -70 {lab=BP3}
N 2000 -70 2000 -30 {lab=BP3}
C {lab_pin.sym} 2000 -70 2 0 {name=l48 sig_type=std_logic lab=BP3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 0 0 0 {name=M3 L=0.5 W=152 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {152 um, nf = 16} 1940 70 0 0 0.2 0.2 {}
N 1920 0 1960 0 {lab=TRIM3}
C {lab_pin.sym} 1920 0 0 0 {name=l49 sig_type=std_logic lab=TRIM3}
N 2000 30 2000 60 {lab=VSS}
C {lab_pin.sym} 2000 60 0 0 {name=l50 sig_type=std_logic lab=VSS}
N 2000 0 2040 0 {lab=VSS}
C {lab_pin.sym} 2040 0 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2120 -60 0 0 {name=R3 L=120 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
N 2120 -110 2120 -90 {lab=BP3}
C {lab_pin.sym} 2120 -110 0 0 {name=l52 sig_type=std_logic lab=BP3}
N 2120 -30 2120 0 {lab=TB3}
C {lab_pin.sym} 2120 0 2 0 {name=l53 sig_type=std_logic lab=TB3}
N 2100 -60 2080 -60 {lab=VSS}
C {lab_pin.sym} 2080 -60 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {xhigh_po 2.85 x 120 um} 2140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 120 0 0 {name=MP3 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2240 70 2240 90 {lab=VL}
C {lab_pin.sym} 2240 70 0 0 {name=l55 sig_type=std_logic lab=VL}
N 2240 150 2240 170 {lab=TB3}
C {lab_pin.sym} 2240 170 2 0 {name=l56 sig_type=std_logic lab=TB3}
N 2180 120 2200 120 {lab=TRIM3}
C {lab_pin.sym} 2180 120 0 0 {name=l57 sig_type=std_logic lab=TRIM3}
N 2240 120 2280 120 {lab=VL}
C {lab_pin.sym} 2280 120 2 0 {name=l58 sig_type=std_logic lab=VL}
T {W = 8 um} 2180 200 0 0 0.2 0.2 {}
