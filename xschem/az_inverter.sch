v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p1 lab=fg}
C {iopin.sym} -1400 -870 0 0 {name=p2 lab=fgr}
C {opin.sym} -1400 -840 0 0 {name=p3 lab=inv_out}
C {opin.sym} -1400 -810 0 0 {name=p4 lab=inv_ref}
C {ipin.sym} -1400 -780 0 0 {name=p5 lab=sw1}
C {ipin.sym} -1400 -750 0 0 {name=p6 lab=sw2}
C {ipin.sym} -1400 -720 0 0 {name=p7 lab=sw3}
C {iopin.sym} -1400 -690 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1400 -660 0 0 {name=p9 lab=VSS}
T {PHASE GATES} -1400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1350 -400 0 0 {name=Msw2_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1330 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -1370 -400 0 0 {name=l2 lab=sw2}
C {lab_pin.sym} -1330 -370 0 1 {name=l3 lab=sw2_b}
C {lab_pin.sym} -1330 -400 0 1 {name=l4 lab=VDD}
T {minimum, sw2 inverter} -1410 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1350 -250 0 0 {name=Msw2_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1330 -280 0 1 {name=l5 lab=sw2_b}
C {lab_pin.sym} -1370 -250 0 0 {name=l6 lab=sw2}
C {lab_pin.sym} -1330 -220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1330 -250 0 1 {name=l8 lab=VSS}
T {minimum, sw2 inverter} -1410 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1070 -400 0 0 {name=Mreset_nand_p1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1050 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -1090 -400 0 0 {name=l10 lab=sw1}
C {lab_pin.sym} -1050 -370 0 1 {name=l11 lab=reset_b}
C {lab_pin.sym} -1050 -400 0 1 {name=l12 lab=VDD}
T {minimum, reset NAND} -1130 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -790 -400 0 0 {name=Mreset_nand_p2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -770 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -810 -400 0 0 {name=l14 lab=sw2_b}
C {lab_pin.sym} -770 -370 0 1 {name=l15 lab=reset_b}
C {lab_pin.sym} -770 -400 0 1 {name=l16 lab=VDD}
T {minimum, reset NAND} -850 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1070 -250 0 0 {name=Mreset_nand_n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1050 -280 0 1 {name=l17 lab=reset_b}
C {lab_pin.sym} -1090 -250 0 0 {name=l18 lab=sw1}
C {lab_pin.sym} -1050 -220 0 1 {name=l19 lab=reset_stack}
C {lab_pin.sym} -1050 -250 0 1 {name=l20 lab=VSS}
T {minimum, reset NAND} -1130 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1070 -100 0 0 {name=Mreset_nand_n2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1050 -130 0 1 {name=l21 lab=reset_stack}
C {lab_pin.sym} -1090 -100 0 0 {name=l22 lab=sw2_b}
C {lab_pin.sym} -1050 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -1050 -100 0 1 {name=l24 lab=VSS}
T {minimum, reset NAND} -1130 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -510 -400 0 0 {name=Mreset_inv_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -490 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -530 -400 0 0 {name=l26 lab=reset_b}
C {lab_pin.sym} -490 -370 0 1 {name=l27 lab=reset}
C {lab_pin.sym} -490 -400 0 1 {name=l28 lab=VDD}
T {minimum, reset rises at the start of auto-zero only} -570 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -510 -250 0 0 {name=Mreset_inv_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -490 -280 0 1 {name=l29 lab=reset}
C {lab_pin.sym} -530 -250 0 0 {name=l30 lab=reset_b}
C {lab_pin.sym} -490 -220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -490 -250 0 1 {name=l32 lab=VSS}
T {W = 1 um: a fast fall of reset leaves a share
of the switch's charge on fg that varies less
over the corners} -570 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -230 -400 0 0 {name=Mpower_nor_p1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -210 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -250 -400 0 0 {name=l34 lab=sw1}
C {lab_pin.sym} -210 -370 0 1 {name=l35 lab=power_stack}
C {lab_pin.sym} -210 -400 0 1 {name=l36 lab=VDD}
T {minimum, power NOR} -290 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -230 -250 0 0 {name=Mpower_nor_p2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -210 -280 0 1 {name=l37 lab=power_stack}
C {lab_pin.sym} -250 -250 0 0 {name=l38 lab=sw3}
C {lab_pin.sym} -210 -220 0 1 {name=l39 lab=power_b}
C {lab_pin.sym} -210 -250 0 1 {name=l40 lab=VDD}
T {minimum, power NOR} -290 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -230 -100 0 0 {name=Mpower_nor_n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -210 -130 0 1 {name=l41 lab=power_b}
C {lab_pin.sym} -250 -100 0 0 {name=l42 lab=sw1}
C {lab_pin.sym} -210 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -210 -100 0 1 {name=l44 lab=VSS}
T {minimum, power NOR} -290 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 -100 0 0 {name=Mpower_nor_n2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -130 0 1 {name=l45 lab=power_b}
C {lab_pin.sym} 30 -100 0 0 {name=l46 lab=sw3}
C {lab_pin.sym} 70 -70 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 70 -100 0 1 {name=l48 lab=VSS}
T {minimum, power NOR} -10 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 50 -400 0 0 {name=Mpower_inv_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 30 -400 0 0 {name=l50 lab=power_b}
C {lab_pin.sym} 70 -370 0 1 {name=l51 lab=power}
C {lab_pin.sym} 70 -400 0 1 {name=l52 lab=VDD}
T {minimum, power inverter} -10 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 -250 0 0 {name=Mpower_inv_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -280 0 1 {name=l53 lab=power}
C {lab_pin.sym} 30 -250 0 0 {name=l54 lab=power_b}
C {lab_pin.sym} 70 -220 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 70 -250 0 1 {name=l56 lab=VSS}
T {minimum, power inverter} -10 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 -400 0 0 {name=Mequalize_nand_p1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -430 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 310 -400 0 0 {name=l58 lab=sw1}
C {lab_pin.sym} 350 -370 0 1 {name=l59 lab=equalize_b}
C {lab_pin.sym} 350 -400 0 1 {name=l60 lab=VDD}
T {minimum, equalize NAND} 270 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 610 -400 0 0 {name=Mequalize_nand_p2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 -430 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 590 -400 0 0 {name=l62 lab=sw3}
C {lab_pin.sym} 630 -370 0 1 {name=l63 lab=equalize_b}
C {lab_pin.sym} 630 -400 0 1 {name=l64 lab=VDD}
T {minimum, equalize NAND} 550 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -250 0 0 {name=Mequalize_nand_n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -280 0 1 {name=l65 lab=equalize_b}
C {lab_pin.sym} 310 -250 0 0 {name=l66 lab=sw1}
C {lab_pin.sym} 350 -220 0 1 {name=l67 lab=equalize_stack}
C {lab_pin.sym} 350 -250 0 1 {name=l68 lab=VSS}
T {minimum, equalize NAND} 270 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -100 0 0 {name=Mequalize_nand_n2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -130 0 1 {name=l69 lab=equalize_stack}
C {lab_pin.sym} 310 -100 0 0 {name=l70 lab=sw3}
C {lab_pin.sym} 350 -70 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 350 -100 0 1 {name=l72 lab=VSS}
T {minimum, equalize NAND} 270 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 -400 0 0 {name=Mequalize_inv_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 910 -430 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 870 -400 0 0 {name=l74 lab=equalize_b}
C {lab_pin.sym} 910 -370 0 1 {name=l75 lab=equalize}
C {lab_pin.sym} 910 -400 0 1 {name=l76 lab=VDD}
T {minimum, equalize inverter} 830 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 890 -250 0 0 {name=Mequalize_inv_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 910 -280 0 1 {name=l77 lab=equalize}
C {lab_pin.sym} 870 -250 0 0 {name=l78 lab=equalize_b}
C {lab_pin.sym} 910 -220 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 910 -250 0 1 {name=l80 lab=VSS}
T {minimum, equalize inverter} 830 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1170 -400 0 0 {name=Mdummy_inv_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 -430 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1150 -400 0 0 {name=l134 lab=reset}
C {lab_pin.sym} 1190 -370 0 1 {name=l135 lab=dummy_on}
C {lab_pin.sym} 1190 -400 0 1 {name=l136 lab=VDD}
T {minimum, dummy gate after reset} 1110 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1170 -250 0 0 {name=Mdummy_inv_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 -280 0 1 {name=l137 lab=dummy_on}
C {lab_pin.sym} 1150 -250 0 0 {name=l138 lab=reset}
C {lab_pin.sym} 1190 -220 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1190 -250 0 1 {name=l140 lab=VSS}
T {minimum, dummy gate after reset} 1110 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1730 -400 0 0 {name=Mreplica_nor_p1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1750 -430 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1710 -400 0 0 {name=l302 lab=sw1}
C {lab_pin.sym} 1750 -370 0 1 {name=l303 lab=replica_stack}
C {lab_pin.sym} 1750 -400 0 1 {name=l304 lab=VDD}
T {minimum, replica NOR} 1670 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1730 -250 0 0 {name=Mreplica_nor_p2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1750 -280 0 1 {name=l305 lab=replica_stack}
C {lab_pin.sym} 1710 -250 0 0 {name=l306 lab=equalize}
C {lab_pin.sym} 1750 -220 0 1 {name=l307 lab=replica_on_b}
C {lab_pin.sym} 1750 -250 0 1 {name=l308 lab=VDD}
T {minimum, replica NOR} 1670 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1730 -100 0 0 {name=Mreplica_nor_n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1750 -130 0 1 {name=l309 lab=replica_on_b}
C {lab_pin.sym} 1710 -100 0 0 {name=l310 lab=sw1}
C {lab_pin.sym} 1750 -70 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1750 -100 0 1 {name=l312 lab=VSS}
T {minimum, replica NOR} 1670 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2010 -100 0 0 {name=Mreplica_nor_n2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -130 0 1 {name=l313 lab=replica_on_b}
C {lab_pin.sym} 1990 -100 0 0 {name=l314 lab=equalize}
C {lab_pin.sym} 2030 -70 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 2030 -100 0 1 {name=l316 lab=VSS}
T {minimum, replica NOR} 1950 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2010 -400 0 0 {name=Mreplica_inv_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -430 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 1990 -400 0 0 {name=l318 lab=replica_on_b}
C {lab_pin.sym} 2030 -370 0 1 {name=l319 lab=replica_on}
C {lab_pin.sym} 2030 -400 0 1 {name=l320 lab=VDD}
T {minimum, replica inverter} 1950 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2010 -250 0 0 {name=Mreplica_inv_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -280 0 1 {name=l321 lab=replica_on}
C {lab_pin.sym} 1990 -250 0 0 {name=l322 lab=replica_on_b}
C {lab_pin.sym} 2030 -220 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 2030 -250 0 1 {name=l324 lab=VSS}
T {minimum, replica inverter} 1950 -340 0 0 0.2 0.2 {}
T {MAIN INVERTER} -1400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1350 280 0 0 {name=Mmain_head L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1330 250 0 1 {name=l81 lab=main_supply}
C {lab_pin.sym} -1370 280 0 0 {name=l82 lab=power_b}
C {lab_pin.sym} -1330 310 0 1 {name=l83 lab=main_top}
C {lab_pin.sym} -1330 280 0 1 {name=l84 lab=VDD}
T {header: about 2 kOhm,
small against the inverter} -1410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1350 480 0 0 {name=Mmain_p L=2.25 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1330 450 0 1 {name=l85 lab=main_top}
C {lab_pin.sym} -1370 480 0 0 {name=l86 lab=fg}
C {lab_pin.sym} -1330 510 0 1 {name=l87 lab=inv_out}
C {lab_pin.sym} -1330 480 0 1 {name=l88 lab=VDD}
T {lvt: trip point near mid-supply
at every corner. L = 2.25 um trims
the bias for power at ff_hot} -1410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1350 680 0 0 {name=Mmain_n L=3.75 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1330 650 0 1 {name=l89 lab=inv_out}
C {lab_pin.sym} -1370 680 0 0 {name=l90 lab=fg}
C {lab_pin.sym} -1330 710 0 1 {name=l91 lab=main_bottom}
C {lab_pin.sym} -1330 680 0 1 {name=l92 lab=VSS}
T {L = 3.75 um sets about 1.7 uA at tt,
which keeps the row near 1 uW at ff_hot
and the gate on fg small} -1410 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1350 880 0 0 {name=Mmain_foot L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1330 850 0 1 {name=l93 lab=main_bottom}
C {lab_pin.sym} -1370 880 0 0 {name=l94 lab=power}
C {lab_pin.sym} -1330 910 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} -1330 880 0 1 {name=l96 lab=VSS}
T {footer: under 1 kOhm. On in the equalize tick,
since a pull towards VSS keeps the latch's pair
in its range} -1410 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -930 280 0 0 {name=Mmain_equalize_head L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -910 250 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} -950 280 0 0 {name=l402 lab=equalize}
C {lab_pin.sym} -910 310 0 1 {name=l403 lab=main_supply}
C {lab_pin.sym} -910 280 0 1 {name=l404 lab=VDD}
T {off in the equalize tick: with fg far below its
trip point the main inverter would pull the shorted
outputs up to where the latch's PMOS pair cannot
decide. Same size as the header} -990 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -930 480 0 0 {name=Mpark L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -910 450 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -950 480 0 0 {name=l98 lab=power}
C {lab_pin.sym} -910 510 0 1 {name=l99 lab=inv_out}
C {lab_pin.sym} -910 480 0 1 {name=l100 lab=VDD}
T {park: holds inv_out
at VDD while unpowered} -990 390 0 0 0.2 0.2 {}
T {REPLICA INVERTER} -700 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 280 0 0 {name=Mreplica_head L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 250 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -670 280 0 0 {name=l102 lab=replica_on_b}
C {lab_pin.sym} -630 310 0 1 {name=l103 lab=replica_top}
C {lab_pin.sym} -630 280 0 1 {name=l104 lab=VDD}
T {header: same as the main inverter, on from auto-zero
until just after equalize ends} -710 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -650 480 0 0 {name=Mreplica_p L=2.25 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -630 450 0 1 {name=l105 lab=replica_top}
C {lab_pin.sym} -670 480 0 0 {name=l106 lab=inv_ref}
C {lab_pin.sym} -630 510 0 1 {name=l107 lab=inv_ref}
C {lab_pin.sym} -630 480 0 1 {name=l108 lab=VDD}
T {replica: input on output
gives its own trip point} -710 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -650 680 0 0 {name=Mreplica_n L=3.75 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -630 650 0 1 {name=l109 lab=inv_ref}
C {lab_pin.sym} -670 680 0 0 {name=l110 lab=inv_ref}
C {lab_pin.sym} -630 710 0 1 {name=l111 lab=replica_bottom}
C {lab_pin.sym} -630 680 0 1 {name=l112 lab=VSS}
T {replica: same sizes
as the main inverter} -710 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 880 0 0 {name=Mreplica_foot L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 850 0 1 {name=l113 lab=replica_bottom}
C {lab_pin.sym} -670 880 0 0 {name=l114 lab=replica_on}
C {lab_pin.sym} -630 910 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -630 880 0 1 {name=l116 lab=VSS}
T {footer: off once the equalize switch has opened,
because the latch then holds inv_ref} -710 790 0 0 0.2 0.2 {}
T {RESET SWITCH} -100 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 480 0 0 {name=Mreset L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 450 0 1 {name=l117 lab=inv_out}
C {lab_pin.sym} -70 480 0 0 {name=l118 lab=reset}
C {lab_pin.sym} -30 510 0 1 {name=l119 lab=fgr}
C {lab_pin.sym} -30 480 0 1 {name=l120 lab=VSS}
T {reset switch: W = 1.26 um keeps its pole above the
loop bandwidth at fs, 1.62 V, 0 C, where the 0.42 um
bin left 41 degrees. L = 0.5 um holds the channel
charge near that of the first 0.42 x 1 um switch.
Parked at negative Vgs it leaks only through
its junction, so a longer channel buys nothing} -110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 730 0 0 {name=Mdummy L=0.5 W=0.69 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 700 0 1 {name=l121 lab=fgr}
C {lab_pin.sym} -70 730 0 0 {name=l122 lab=dummy_on}
C {lab_pin.sym} -30 760 0 1 {name=l123 lab=fgr}
C {lab_pin.sym} -30 730 0 1 {name=l124 lab=VSS}
T {dummy: at the switch's length, so its charge
tracks the switch's over the corners. Its gate
follows reset through its own inverter and turns
on only once the switch is off. W = 0.69 um, a
little over half the switch, because the slow
switch edge leaves more than half its charge on fg} -110 640 0 0 0.2 0.2 {}
T {EQUALIZE SWITCH} 500 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 480 0 0 {name=Mequalize_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 450 0 1 {name=l125 lab=inv_out}
C {lab_pin.sym} 530 480 0 0 {name=l126 lab=equalize}
C {lab_pin.sym} 570 510 0 1 {name=l127 lab=inv_ref}
C {lab_pin.sym} 570 480 0 1 {name=l128 lab=VSS}
T {equalize: lvt pair, still on
at a 0.75 V trip point at ss} 490 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 730 0 0 {name=Mequalize_p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 700 0 1 {name=l129 lab=inv_ref}
C {lab_pin.sym} 530 730 0 0 {name=l130 lab=equalize_b}
C {lab_pin.sym} 570 760 0 1 {name=l131 lab=inv_out}
C {lab_pin.sym} 570 730 0 1 {name=l132 lab=VDD}
T {equalize: L = 0.5 um, because at the 0.35 um
minimum an off lvt PMOS leaks 0.1 to 0.24 uA at ff
and fs, 70 C, and would draw inv_ref towards inv_out
in amplify} 490 610 0 0 0.2 0.2 {}
