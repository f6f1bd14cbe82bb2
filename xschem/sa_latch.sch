v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK PHASES} -1560 -500 0 0 0.3 0.3 {}
T {STRONGARM AND INPUT ISOLATION} -160 -520 0 0 0.3 0.3 {}
T {OUTPUT INVERTERS} 440 -420 0 0 0.3 0.3 {}
T {SR LATCH} 860 -420 0 0 0.3 0.3 {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -660 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -620 0 0 {name=p3 lab=clk}
C {ipin.sym} -900 -580 0 0 {name=p8 lab=sw3}
C {opin.sym} -700 -700 0 0 {name=p4 lab=match}
C {opin.sym} -700 -660 0 0 {name=p5 lab=match_b}
C {opin.sym} -700 -740 0 0 {name=p9 lab=sw3_core}
C {iopin.sym} -700 -620 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 -580 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -300 0 0 {name=MCLKP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 -330 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -1520 -300 0 0 {name=l102 lab=clk}
C {lab_pin.sym} -1480 -270 0 1 {name=l103 lab=clk_b}
C {lab_pin.sym} -1480 -300 0 1 {name=l104 lab=VDD}
T {minimum logic, the clock path loads are a few fF} -1560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -200 0 0 {name=MCLKN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the PMOS width for balanced edges} -1540 -165 0 0 0.15 0.15 {}
C {lab_pin.sym} -1480 -230 0 1 {name=l105 lab=clk_b}
C {lab_pin.sym} -1520 -200 0 0 {name=l106 lab=clk}
C {lab_pin.sym} -1480 -170 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} -1480 -200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -300 0 0 {name=MLATEP L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -330 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -1320 -300 0 0 {name=l110 lab=clk_b}
C {lab_pin.sym} -1280 -270 0 1 {name=l111 lab=clk_late}
C {lab_pin.sym} -1280 -300 0 1 {name=l112 lab=VDD}
T {L = 1 um delays clk_late, so the inputs are isolated before the tail opens} -1360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -200 0 0 {name=MLATEN L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L = 1 um, part of the delay} -1340 -165 0 0 0.15 0.15 {}
C {lab_pin.sym} -1280 -230 0 1 {name=l113 lab=clk_late}
C {lab_pin.sym} -1320 -200 0 0 {name=l114 lab=clk_b}
C {lab_pin.sym} -1280 -170 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -1280 -200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -300 0 0 {name=MFIREP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -330 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -1120 -300 0 0 {name=l118 lab=clk}
C {lab_pin.sym} -1080 -270 0 1 {name=l119 lab=fire_b}
C {lab_pin.sym} -1080 -300 0 1 {name=l120 lab=VDD}
T {fire_b: tail on only while clk and clk_late are both high} -1160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -300 0 0 {name=MFIREP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MFIREP1} -1040 -265 0 0 0.15 0.15 {}
C {lab_pin.sym} -980 -330 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -1020 -300 0 0 {name=l122 lab=clk_late}
C {lab_pin.sym} -980 -270 0 1 {name=l123 lab=fire_b}
C {lab_pin.sym} -980 -300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=MFIREN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -230 0 1 {name=l125 lab=fire_b}
C {lab_pin.sym} -1120 -200 0 0 {name=l126 lab=clk}
C {lab_pin.sym} -1080 -170 0 1 {name=l127 lab=fire_stack}
C {lab_pin.sym} -1080 -200 0 1 {name=l128 lab=VSS}
T {series pair at twice the inverter NMOS} -1060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -100 0 0 {name=MFIREN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MFIREN1} -1140 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} -1080 -130 0 1 {name=l129 lab=fire_stack}
C {lab_pin.sym} -1120 -100 0 0 {name=l130 lab=clk_late}
C {lab_pin.sym} -1080 -70 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} -1080 -100 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1500 0 0 0 {name=MTRKP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 -30 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -1520 0 0 0 {name=l134 lab=clk}
C {lab_pin.sym} -1480 30 0 1 {name=l135 lab=track_stack}
C {lab_pin.sym} -1480 0 0 1 {name=l136 lab=VDD}
T {track: inputs follow only while clk and clk_late are both low} -1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 100 0 0 {name=MTRKP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series PMOS at 1 um, the rising edge is not critical} -1540 135 0 0 0.15 0.15 {}
C {lab_pin.sym} -1480 70 0 1 {name=l137 lab=track_stack}
C {lab_pin.sym} -1520 100 0 0 {name=l138 lab=clk_late}
C {lab_pin.sym} -1480 130 0 1 {name=l139 lab=track}
C {lab_pin.sym} -1480 100 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1500 200 0 0 {name=MTRKN1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 170 0 1 {name=l141 lab=track}
C {lab_pin.sym} -1520 200 0 0 {name=l142 lab=clk}
C {lab_pin.sym} -1480 230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} -1480 200 0 1 {name=l144 lab=VSS}
T {L = 1 um slows the isolation edge and its feedthrough into the inputs} -1560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 200 0 0 {name=MTRKN2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MTRKN1} -1440 235 0 0 0.15 0.15 {}
C {lab_pin.sym} -1380 170 0 1 {name=l145 lab=track}
C {lab_pin.sym} -1420 200 0 0 {name=l146 lab=clk_late}
C {lab_pin.sym} -1380 230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} -1380 200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1200 0 0 0 {name=MTRKBP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L = 0.5 um, off between decisions, so it must not leak} -1240 35 0 0 0.15 0.15 {}
C {lab_pin.sym} -1180 -30 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -1220 0 0 0 {name=l150 lab=track}
C {lab_pin.sym} -1180 30 0 1 {name=l151 lab=track_b}
C {lab_pin.sym} -1180 0 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1200 100 0 0 {name=MTRKBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} -1240 135 0 0 0.15 0.15 {}
C {lab_pin.sym} -1180 70 0 1 {name=l153 lab=track_b}
C {lab_pin.sym} -1220 100 0 0 {name=l154 lab=track}
C {lab_pin.sym} -1180 130 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} -1180 100 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 150 0 0 {name=MISOPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 120 0 1 {name=l157 lab=inp}
C {lab_pin.sym} -720 150 0 0 {name=l158 lab=track}
C {lab_pin.sym} -680 180 0 1 {name=l159 lab=hold_p}
C {lab_pin.sym} -680 150 0 1 {name=l160 lab=VSS}
T {isolation gates: minimum lvt devices pass 0.5 to 0.9 V at ss_cold and inject little charge} -760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 150 0 0 {name=MISOPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt minimum length 0.35 um} -640 185 0 0 0.15 0.15 {}
C {lab_pin.sym} -580 120 0 1 {name=l161 lab=inp}
C {lab_pin.sym} -620 150 0 0 {name=l162 lab=track_b}
C {lab_pin.sym} -580 180 0 1 {name=l163 lab=hold_p}
C {lab_pin.sym} -580 150 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 150 0 0 {name=MISONN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {same as MISOPN} -440 185 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 120 0 1 {name=l165 lab=inn}
C {lab_pin.sym} -420 150 0 0 {name=l166 lab=track}
C {lab_pin.sym} -380 180 0 1 {name=l167 lab=hold_n}
C {lab_pin.sym} -380 150 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 150 0 0 {name=MISONP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {same as MISOPP} -340 185 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 120 0 1 {name=l169 lab=inn}
C {lab_pin.sym} -320 150 0 0 {name=l170 lab=track_b}
C {lab_pin.sym} -280 180 0 1 {name=l171 lab=hold_n}
C {lab_pin.sym} -280 150 0 1 {name=l172 lab=VDD}
T {mirror of the inp gate} -340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MTAIL L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} -20 -520 0 0 {name=l182 lab=fire_b}
C {lab_pin.sym} 20 -490 0 1 {name=l183 lab=tail}
C {lab_pin.sym} 20 -520 0 1 {name=l184 lab=VDD}
T {tail switch: the pair sets the current, L = 0.5 um cuts its leakage at ff_hot} 60 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 350 0 0 {name=CHOLDP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 320 0 0 {name=l185 lab=hold_p}
C {lab_pin.sym} -700 380 0 0 {name=l186 lab=VSS}
T {about 38 fF keeps most of the sampled input on the floating gate when the pair turns on. Larger plates load inv_out during the amplify window and cost gain and equalize settling at ss_cold} -680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 350 0 0 {name=CHOLDN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 320 0 0 {name=l187 lab=hold_n}
C {lab_pin.sym} -400 380 0 0 {name=l188 lab=VSS}
T {matches CHOLDP} -380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -400 0 0 {name=MINP L=1.75 W=3.6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -120 -400 0 0 {name=l14 lab=hold_p}
C {lab_pin.sym} -80 -370 0 1 {name=l15 lab=side_a}
C {lab_pin.sym} -80 -400 0 1 {name=l16 lab=VDD}
T {lvt for 0.5 V common mode at ss_cold. 6.3 um2 gives sigma(dVt) of about 6 mV, under 0.3 mV on fg at the window gain of 25. W = 3.6 um keeps the gate load on inv_out small in the amplify window} -560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MINN L=1.75 W=3.6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 80 -400 0 0 {name=l18 lab=hold_n}
C {lab_pin.sym} 120 -370 0 1 {name=l19 lab=side_b}
C {lab_pin.sym} 120 -400 0 1 {name=l20 lab=VDD}
T {matches MINP} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -200 0 0 {name=CSIDEA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -230 0 0 {name=l177 lab=side_a}
C {lab_pin.sym} -500 -170 0 0 {name=l178 lab=VSS}
T {about 10 fF lengthens the integration, so less of the latch mismatch reaches the input} -700 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CSIDEB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l179 lab=side_b}
C {lab_pin.sym} 400 -170 0 0 {name=l180 lab=VSS}
T {matches CSIDEA} 420 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MLATPA L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l21 lab=side_a}
C {lab_pin.sym} -120 -200 0 0 {name=l22 lab=out_b}
C {lab_pin.sym} -80 -170 0 1 {name=l23 lab=out_a}
C {lab_pin.sym} -80 -200 0 1 {name=l24 lab=VDD}
T {high Vt holds the outputs until side_a and side_b have integrated the input. W = 4 um keeps its share of the offset near 2 mV} -460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MLATPB L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l25 lab=side_b}
C {lab_pin.sym} 80 -200 0 0 {name=l26 lab=out_a}
C {lab_pin.sym} 120 -170 0 1 {name=l27 lab=out_b}
C {lab_pin.sym} 120 -200 0 1 {name=l28 lab=VDD}
T {matches MLATPA} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MLATNA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l29 lab=out_a}
C {lab_pin.sym} -120 -100 0 0 {name=l30 lab=out_b}
C {lab_pin.sym} -80 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -80 -100 0 1 {name=l32 lab=VSS}
T {short for fast regeneration, its mismatch hardly reaches the input} -460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MLATNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l33 lab=out_b}
C {lab_pin.sym} 80 -100 0 0 {name=l34 lab=out_a}
C {lab_pin.sym} 120 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l36 lab=VSS}
T {matches MLATNA} 160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -20 0 0 {name=MRSTSA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -50 0 1 {name=l37 lab=side_a}
C {lab_pin.sym} -320 -20 0 0 {name=l38 lab=fire_b}
C {lab_pin.sym} -280 10 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -280 -20 0 1 {name=l40 lab=VSS}
T {reset switches: minimum size, a 100 ns reset needs no strength} -460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -20 0 0 {name=MRSTOA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MRSTSA} -140 15 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 -50 0 1 {name=l41 lab=out_a}
C {lab_pin.sym} -120 -20 0 0 {name=l42 lab=fire_b}
C {lab_pin.sym} -80 10 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -80 -20 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MRSTOB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MRSTSA} 60 15 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -50 0 1 {name=l45 lab=out_b}
C {lab_pin.sym} 80 -20 0 0 {name=l46 lab=fire_b}
C {lab_pin.sym} 120 10 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 120 -20 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=MRSTSB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MRSTSA} 260 15 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -50 0 1 {name=l49 lab=side_b}
C {lab_pin.sym} 280 -20 0 0 {name=l50 lab=fire_b}
C {lab_pin.sym} 320 10 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 -20 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MBUFPA L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l54 lab=out_a}
C {lab_pin.sym} 520 -270 0 1 {name=l55 lab=reset_b}
C {lab_pin.sym} 520 -300 0 1 {name=l56 lab=VDD}
T {strong PMOS raises the trip point above the common-mode bump of out_a and out_b} 440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MBUFNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l57 lab=reset_b}
C {lab_pin.sym} 480 -200 0 0 {name=l58 lab=out_a}
C {lab_pin.sym} 520 -170 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l60 lab=VSS}
T {minimum NMOS, see MBUFPA} 440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MBUFPB L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l62 lab=out_b}
C {lab_pin.sym} 720 -270 0 1 {name=l63 lab=set_b}
C {lab_pin.sym} 720 -300 0 1 {name=l64 lab=VDD}
T {matches MBUFPA, equal load on both outputs} 640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MBUFNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l65 lab=set_b}
C {lab_pin.sym} 680 -200 0 0 {name=l66 lab=out_b}
C {lab_pin.sym} 720 -170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=l68 lab=VSS}
T {matches MBUFNA} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MSETP1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l70 lab=set_b}
C {lab_pin.sym} 920 -270 0 1 {name=l71 lab=match}
C {lab_pin.sym} 920 -300 0 1 {name=l72 lab=VDD}
T {NAND2 gates: 0.84 um drives one inv_1 well inside a tick. PMOS at L = 0.5 um, because at ff_hot a 0.15 um PMOS leaks about 25 nA per um} 860 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MSETP2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MSETP1} 960 -265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l74 lab=match_b}
C {lab_pin.sym} 1020 -270 0 1 {name=l75 lab=match}
C {lab_pin.sym} 1020 -300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MSETN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {series NMOS at the PMOS width} 860 -165 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -230 0 1 {name=l77 lab=match}
C {lab_pin.sym} 880 -200 0 0 {name=l78 lab=set_b}
C {lab_pin.sym} 920 -170 0 1 {name=l79 lab=set_stack}
C {lab_pin.sym} 920 -200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MSETN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MSETN1} 860 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -130 0 1 {name=l81 lab=set_stack}
C {lab_pin.sym} 880 -100 0 0 {name=l82 lab=match_b}
C {lab_pin.sym} 920 -70 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MRESP1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l86 lab=reset_b}
C {lab_pin.sym} 1220 -270 0 1 {name=l87 lab=match_b}
C {lab_pin.sym} 1220 -300 0 1 {name=l88 lab=VDD}
T {mirror of the set gate} 1160 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MRESP2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {same as MSETP1} 1260 -265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -330 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l90 lab=match}
C {lab_pin.sym} 1320 -270 0 1 {name=l91 lab=match_b}
C {lab_pin.sym} 1320 -300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MRESN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MSETN1} 1160 -165 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l93 lab=match_b}
C {lab_pin.sym} 1180 -200 0 0 {name=l94 lab=reset_b}
C {lab_pin.sym} 1220 -170 0 1 {name=l95 lab=reset_stack}
C {lab_pin.sym} 1220 -200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MRESN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MSETN1} 1160 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l97 lab=reset_stack}
C {lab_pin.sym} 1180 -100 0 0 {name=l98 lab=match}
C {lab_pin.sym} 1220 -70 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l100 lab=VSS}
T {INVERTER POWER-OFF} -1560 340 0 0 0.3 0.3 {}
T {sw3_core follows sw3 but falls once track_b has switched, so the inverters lose power only after both isolation gates are off. The core's park device lifts inv_out within a few ns of power-down, so an earlier edge such as sw4 or fire_b would move the sample} -1560 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 500 0 0 {name=MCOREP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 470 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} -1520 500 0 0 {name=l190 lab=sw3}
C {lab_pin.sym} -1480 530 0 1 {name=l191 lab=sw3_core_b}
C {lab_pin.sym} -1480 500 0 1 {name=l192 lab=VDD}
T {NAND2: minimum, no drain voltage across it at idle} -1540 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 500 0 0 {name=MCOREP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L = 1 um, its slow pull-up of sw3_core_b holds the power on for about 0.5 ns at ff_hot after track_b is high} -1440 535 0 0 0.15 0.15 {}
C {lab_pin.sym} -1380 470 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} -1420 500 0 0 {name=l194 lab=isolated_b}
C {lab_pin.sym} -1380 530 0 1 {name=l195 lab=sw3_core_b}
C {lab_pin.sym} -1380 500 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1500 600 0 0 {name=MCOREN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 570 0 1 {name=l197 lab=sw3_core_b}
C {lab_pin.sym} -1520 600 0 0 {name=l198 lab=sw3}
C {lab_pin.sym} -1480 630 0 1 {name=l199 lab=core_stack}
C {lab_pin.sym} -1480 600 0 1 {name=l200 lab=VSS}
T {series NMOS at twice the PMOS width} -1540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 700 0 0 {name=MCOREN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same as MCOREN1} -1540 735 0 0 0.15 0.15 {}
C {lab_pin.sym} -1480 670 0 1 {name=l201 lab=core_stack}
C {lab_pin.sym} -1520 700 0 0 {name=l202 lab=isolated_b}
C {lab_pin.sym} -1480 730 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} -1480 700 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1200 500 0 0 {name=MCOREP L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 470 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} -1220 500 0 0 {name=l206 lab=sw3_core_b}
C {lab_pin.sym} -1180 530 0 1 {name=l207 lab=sw3_core}
C {lab_pin.sym} -1180 500 0 1 {name=l208 lab=VDD}
T {L = 0.5 um, off at idle, so it must not leak. Its rising edge only follows sw3} -1240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 600 0 0 {name=MCOREN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 570 0 1 {name=l209 lab=sw3_core}
C {lab_pin.sym} -1220 600 0 0 {name=l210 lab=sw3_core_b}
C {lab_pin.sym} -1180 630 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} -1180 600 0 1 {name=l212 lab=VSS}
T {minimum, drives the core's power and equalize gates} -1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 500 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 470 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} -1820 500 0 0 {name=l214 lab=track_b}
C {lab_pin.sym} -1780 530 0 1 {name=l215 lab=isolated_b}
C {lab_pin.sym} -1780 500 0 1 {name=l216 lab=VDD}
T {isolated_b: minimum inverter of track_b, which adds little load to the PMOS isolation gates' edge} -1860 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 600 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 570 0 1 {name=l217 lab=isolated_b}
C {lab_pin.sym} -1820 600 0 0 {name=l218 lab=track_b}
C {lab_pin.sym} -1780 630 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} -1780 600 0 1 {name=l220 lab=VSS}
T {same as MOFFP} -1840 635 0 0 0.15 0.15 {}
