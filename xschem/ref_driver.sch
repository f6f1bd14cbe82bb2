v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE PLATE DRIVER} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=code}
C {ipin.sym} 0 -150 0 0 {name=p2 lab=sw3}
C {opin.sym} 200 -180 0 0 {name=p3 lab=plate}
C {iopin.sym} 200 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} 200 -120 0 0 {name=p5 lab=VSS}

T {NAND2} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=code}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=enable_b}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {minimum, drives one inverter} 150 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=sw3}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=enable_b}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=VDD}
T {matches MP1} 450 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=enable_b}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=sw3}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VSS}
T {minimum, one gate load} 150 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=code}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {matches MN1} 450 190 0 0 0.15 0.15 {}

T {PLATE INVERTER} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MP3 L=0.25 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=enable_b}
C {lab_pin.sym} 120 430 0 1 {name=l19 lab=plate}
C {lab_pin.sym} 120 400 0 1 {name=l20 lab=VDD}
T {L = 0.25 um: off at idle with the plate low, and
the 0.84 um bin leaks 21 nA at ff_hot at 0.15 um.
Still lifts the plate in about 0.5 ns at ss} 150 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MN3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l21 lab=plate}
C {lab_pin.sym} 80 500 0 0 {name=l22 lab=enable_b}
C {lab_pin.sym} 120 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l24 lab=VSS}
T {minimum, single device to ground} 150 490 0 0 0.15 0.15 {}
