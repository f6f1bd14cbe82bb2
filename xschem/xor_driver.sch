v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {XOR PLATE DRIVER} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 -180 0 0 {name=p1 lab=stored}
C {ipin.sym} 0 -150 0 0 {name=p2 lab=live}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=sw3}
C {opin.sym} 200 -180 0 0 {name=p4 lab=plate}
C {iopin.sym} 200 -150 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -120 0 0 {name=p6 lab=VSS}

T {INPUT INVERTERS} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1 L=0.25 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=stored}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=stored_b}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {L = 0.25 um: off at idle when stored is high} 150 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=stored_b}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=stored}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=VSS}
T {minimum, drives two gates} 150 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP2 L=0.25 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=live}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=live_b}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=VDD}
T {L = 0.25 um: off at idle when live is high} 450 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=live_b}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=live}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {minimum, feeds one gate} 450 190 0 0 0.15 0.15 {}

T {TRANSMISSION-GATE XOR} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=diff}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=stored_b}
C {lab_pin.sym} 120 430 0 1 {name=l19 lab=live}
C {lab_pin.sym} 120 400 0 1 {name=l20 lab=VSS}
T {passes live when stored = 0, one gate load} 150 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP3 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l21 lab=live}
C {lab_pin.sym} 80 500 0 0 {name=l22 lab=stored}
C {lab_pin.sym} 120 530 0 1 {name=l23 lab=diff}
C {lab_pin.sym} 120 500 0 1 {name=l24 lab=VDD}
T {same size as its nfet, one gate load} 150 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=diff}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=stored}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=live_b}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=VSS}
T {passes live_b when stored = 1} 450 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP4 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l29 lab=live_b}
C {lab_pin.sym} 380 500 0 0 {name=l30 lab=stored_b}
C {lab_pin.sym} 420 530 0 1 {name=l31 lab=diff}
C {lab_pin.sym} 420 500 0 1 {name=l32 lab=VDD}
T {same size as its nfet} 450 490 0 0 0.15 0.15 {}

T {NAND2 PLATE DRIVER} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MP5 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=l34 lab=sw3}
C {lab_pin.sym} 120 730 0 1 {name=l35 lab=plate}
C {lab_pin.sym} 120 700 0 1 {name=l36 lab=VDD}
T {lifts 10 fF plus wire in under 1 ns at ss} 150 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MP6 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l38 lab=diff}
C {lab_pin.sym} 420 730 0 1 {name=l39 lab=plate}
C {lab_pin.sym} 420 700 0 1 {name=l40 lab=VDD}
T {matches MP5} 450 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MN5 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l41 lab=plate}
C {lab_pin.sym} 80 800 0 0 {name=l42 lab=sw3}
C {lab_pin.sym} 120 830 0 1 {name=l43 lab=stack}
C {lab_pin.sym} 120 800 0 1 {name=l44 lab=VSS}
T {stack of two, still under 1 ns into the plate} 150 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN6 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l45 lab=stack}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=diff}
C {lab_pin.sym} 420 830 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l48 lab=VSS}
T {matches MN5} 450 790 0 0 0.15 0.15 {}
