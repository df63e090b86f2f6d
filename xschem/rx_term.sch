v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
rx_term.sch    100 ohm line termination with ESD
==================================================} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=vcm_in}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=vss}
T {termination and common-mode feed} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1a L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=tap}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 0 0 0 {name=R1b L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l103 lab=inp}
C {lab_pin.sym} 120 30 0 0 {name=l104 lab=tap}
C {lab_pin.sym} 100 0 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 0 0 0 {name=R1c L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l106 lab=inp}
C {lab_pin.sym} 240 30 0 0 {name=l107 lab=tap}
C {lab_pin.sym} 220 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 0 0 0 {name=R1d L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 0 {name=l109 lab=inp}
C {lab_pin.sym} 360 30 0 0 {name=l110 lab=tap}
C {lab_pin.sym} 340 0 0 0 {name=l111 lab=vss}
T {4 x L 2.3u in parallel, one instance each because ngspice can lose m on the nested kit resistor: 50 ohm with heads at tt} 520 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=R2a L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l112 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l113 lab=tap}
C {lab_pin.sym} -20 200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 200 0 0 {name=R2b L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 120 170 0 0 {name=l115 lab=inn}
C {lab_pin.sym} 120 230 0 0 {name=l116 lab=tap}
C {lab_pin.sym} 100 200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 200 0 0 {name=R2c L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 240 170 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 240 230 0 0 {name=l119 lab=tap}
C {lab_pin.sym} 220 200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 200 0 0 {name=R2d L=2.3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 170 0 0 {name=l121 lab=inn}
C {lab_pin.sym} 360 230 0 0 {name=l122 lab=tap}
C {lab_pin.sym} 340 200 0 0 {name=l123 lab=vss}
T {4 x L 2.3u in parallel: 50 ohm with heads at tt} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l7 lab=tap}
C {lab_pin.sym} 300 130 0 0 {name=l8 lab=vss}
T {31.5u x 31.5u: 2 pF common-mode bypass} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 100 0 0 {name=R3 L=6.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l9 lab=vcm_in}
C {lab_pin.sym} 600 130 0 0 {name=l10 lab=tap}
C {lab_pin.sym} 580 100 0 0 {name=l11 lab=vss}
T {L 6u: 413 ohm feed, so the 200 nF start-up time constant stays near 100 us} 640 80 0 0 0.2 0.2 {}
T {ESD diodes, each side; the pad is an estimate at the level above} -400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 500 0 0 {name=D1 model=diode_pd2nw_05v5 area=32.53 perim=30 rs_int=0 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"}
C {lab_pin.sym} 0 530 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 0 470 0 0 {name=l13 lab=vdd}
T {2.63u x 12.37u: 22 fF at 1.17 V. Plain junction, which Magic draws and netgen compares. rs_int=0 as in the PDK's ESD wrapper, because the near-zero series resistance stalls transient runs} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 500 0 0 {name=D2 model=diode_pw2nd_05v5 area=32.53 perim=30 rs_int=0 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"}
C {lab_pin.sym} 200 530 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 200 470 0 0 {name=l15 lab=inp}
T {2.63u x 12.37u: 30 fF at 1.17 V. Plain junction, which Magic draws and netgen compares. rs_int=0 as in the PDK's ESD wrapper, because the near-zero series resistance stalls transient runs} 240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 800 0 0 {name=D3 model=diode_pd2nw_05v5 area=32.53 perim=30 rs_int=0 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 0 770 0 0 {name=l19 lab=vdd}
T {2.63u x 12.37u: 22 fF at 1.17 V. Plain junction, which Magic draws and netgen compares. rs_int=0 as in the PDK's ESD wrapper, because the near-zero series resistance stalls transient runs} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 800 0 0 {name=D4 model=diode_pw2nd_05v5 area=32.53 perim=30 rs_int=0 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=@rs_int"}
C {lab_pin.sym} 200 830 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 200 770 0 0 {name=l21 lab=inn}
T {2.63u x 12.37u: 30 fF at 1.17 V. Plain junction, which Magic draws and netgen compares. rs_int=0 as in the PDK's ESD wrapper, because the near-zero series resistance stalls transient runs} 240 780 0 0 0.2 0.2 {}
