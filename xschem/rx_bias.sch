v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
rx_bias.sch    reference currents and common-mode voltages
==================================================} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=vref}
C {opin.sym} -400 -460 0 0 {name=p2 lab=vcm_in}
C {opin.sym} -400 -420 0 0 {name=p3 lab=vcm_ref}
C {opin.sym} -400 -380 0 0 {name=p4 lab=ibias_ctle}
C {opin.sym} -400 -340 0 0 {name=p5 lab=ibias_dac0}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ibias_dac1}
C {opin.sym} -400 -260 0 0 {name=p7 lab=ibias_dac2}
C {opin.sym} -400 -220 0 0 {name=p8 lab=ibias_dac3}
C {opin.sym} -400 -180 0 0 {name=p9 lab=ibias_dac4}
C {opin.sym} -400 -140 0 0 {name=p10 lab=ibias_dac5}
C {opin.sym} -400 -100 0 0 {name=p11 lab=ibias_dac6}
C {opin.sym} -400 -60 0 0 {name=p12 lab=ibias_dac7}
C {iopin.sym} -400 -20 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p14 lab=vss}
T {amplifier bias from a resistor, no zero-current state} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=1 L=329 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=nb}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
T {W 1u L 329u: 105 kohm, 10 uA, never off} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 280 -200 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 320 -170 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l7 lab=vss}
T {W 2u L 1u: tail reference} 340 -220 0 0 0.2 0.2 {}
T {vref forced across R2} -400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=a1}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=t1}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=vss}
T {W 8u L 4u: 1.4 mV pair offset, 0.1% of the current} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 320 130 0 0 {name=l14 lab=t1}
C {lab_pin.sym} 320 100 0 0 {name=l15 lab=vss}
T {as M2} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l16 lab=t1}
C {lab_pin.sym} 580 100 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 620 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l19 lab=vss}
T {W 2u L 1u: 10 uA tail} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 20 -30 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 20 -60 0 0 {name=l23 lab=vdd}
T {W 4u L 4u lvt: low gm load, small offset share} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 320 -30 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 320 -60 0 0 {name=l27 lab=vdd}
T {as M5} 340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -60 0 0 {name=M7 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 880 -60 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 920 -30 0 0 {name=l30 lab=x}
C {lab_pin.sym} 920 -60 0 0 {name=l31 lab=vdd}
T {W 48u L 6u lvt: W/L 8 keeps Vdsat 0.3 V in 0.51 V at 1.71 V} 940 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R2 W=1 L=183.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l32 lab=x}
C {lab_pin.sym} 900 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l34 lab=vss}
T {W 1u L 183.3u: 60 kohm, 20 uA at 1.2 V} 940 80 0 0 0.2 0.2 {}
T {no Miller capacitor: 10 gates on pg set the dominant pole} 1240 20 0 0 0.2 0.2 {}
T {current outputs} -400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 340 0 0 {name=M10 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 20 370 0 0 {name=l39 lab=ibias_ctle}
C {lab_pin.sym} 20 340 0 0 {name=l40 lab=vdd}
T {copy of M7: 0.5% sigma against it} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 340 0 0 {name=M11 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 280 340 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 320 370 0 0 {name=l43 lab=ibias_dac0}
C {lab_pin.sym} 320 340 0 0 {name=l44 lab=vdd}
T {copy of M7: 0.5% sigma against it} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 340 0 0 {name=M12 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 340 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 620 370 0 0 {name=l47 lab=ibias_dac1}
C {lab_pin.sym} 620 340 0 0 {name=l48 lab=vdd}
T {copy of M7: 0.5% sigma against it} 640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 340 0 0 {name=M13 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 880 340 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 920 370 0 0 {name=l51 lab=ibias_dac2}
C {lab_pin.sym} 920 340 0 0 {name=l52 lab=vdd}
T {copy of M7: 0.5% sigma against it} 940 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 340 0 0 {name=M14 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 340 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 1220 370 0 0 {name=l55 lab=ibias_dac3}
C {lab_pin.sym} 1220 340 0 0 {name=l56 lab=vdd}
T {copy of M7: 0.5% sigma against it} 1240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 340 0 0 {name=M15 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 310 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 340 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1520 370 0 0 {name=l59 lab=ibias_dac4}
C {lab_pin.sym} 1520 340 0 0 {name=l60 lab=vdd}
T {copy of M7: 0.5% sigma against it} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=M16 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 20 490 0 0 {name=l63 lab=ibias_dac5}
C {lab_pin.sym} 20 460 0 0 {name=l64 lab=vdd}
T {copy of M7: 0.5% sigma against it} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 460 0 0 {name=M17 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 280 460 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 320 490 0 0 {name=l67 lab=ibias_dac6}
C {lab_pin.sym} 320 460 0 0 {name=l68 lab=vdd}
T {copy of M7: 0.5% sigma against it} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 460 0 0 {name=M18 L=6 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 580 460 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 620 490 0 0 {name=l71 lab=ibias_dac7}
C {lab_pin.sym} 620 460 0 0 {name=l72 lab=vdd}
T {copy of M7: 0.5% sigma against it} 640 440 0 0 0.2 0.2 {}
T {half-circuit replica of the CTLE, scaled 1:13.75} -400 620 0 0 0.2 0.2 {}
T {gate on ibias_ctle: shares the CTLE diode} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M31 L=0.25 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l81 lab=rt}
C {lab_pin.sym} 280 700 0 0 {name=l82 lab=ibias_ctle}
C {lab_pin.sym} 320 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l84 lab=vss}
T {8 CTLE tail units: 160 uA, 6 mV replica sigma} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M32 L=0.15 W=5.82 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l85 lab=rs}
C {lab_pin.sym} 580 700 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 620 730 0 0 {name=l87 lab=rt}
C {lab_pin.sym} 620 700 0 0 {name=l88 lab=vss}
T {W 5.82u: steering switch / 13.75} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=M33 L=0.15 W=10.47 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l89 lab=vrep}
C {lab_pin.sym} 880 700 0 0 {name=l90 lab=vcm_in}
C {lab_pin.sym} 920 730 0 0 {name=l91 lab=rs}
C {lab_pin.sym} 920 700 0 0 {name=l92 lab=vss}
T {W 10.47u: input device / 13.75} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=R3 W=1 L=22.6 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 1200 670 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1200 730 0 0 {name=l94 lab=vrep}
C {lab_pin.sym} 1180 700 0 0 {name=l95 lab=vss}
T {4 x W 1u L 22.6u: 1.89 kohm, 13.75 R_L} 1240 680 0 0 0.2 0.2 {}
T {vcm_ref buffer} -400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M40 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l96 lab=a2}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=vcm_ref}
C {lab_pin.sym} 20 930 0 0 {name=l98 lab=t2}
C {lab_pin.sym} 20 900 0 0 {name=l99 lab=vss}
T {W 8u L 4u: 1.4 mV pair offset} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M41 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l100 lab=o1}
C {lab_pin.sym} 280 900 0 0 {name=l101 lab=vrep}
C {lab_pin.sym} 320 930 0 0 {name=l102 lab=t2}
C {lab_pin.sym} 320 900 0 0 {name=l103 lab=vss}
T {as M40} 340 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M42 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l104 lab=t2}
C {lab_pin.sym} 580 900 0 0 {name=l105 lab=nb}
C {lab_pin.sym} 620 930 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l107 lab=vss}
T {W 2u L 1u: 10 uA tail} 640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1060 0 0 {name=M43 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -20 1060 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 20 1090 0 0 {name=l110 lab=a2}
C {lab_pin.sym} 20 1060 0 0 {name=l111 lab=vdd}
T {W 4u L 2u lvt: fits a 1.43 V input, mirror pole above 20 MHz} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1060 0 0 {name=M44 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 280 1060 0 0 {name=l113 lab=a2}
C {lab_pin.sym} 320 1090 0 0 {name=l114 lab=o1}
C {lab_pin.sym} 320 1060 0 0 {name=l115 lab=vdd}
T {as M43} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1060 0 0 {name=M45 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 580 1060 0 0 {name=l117 lab=o1}
C {lab_pin.sym} 620 1090 0 0 {name=l118 lab=vcm_ref}
C {lab_pin.sym} 620 1060 0 0 {name=l119 lab=vdd}
T {W 32u L 0.5u lvt: 40 uA, Vdsat under 0.2 V} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1060 0 0 {name=M46 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l120 lab=vcm_ref}
C {lab_pin.sym} 880 1060 0 0 {name=l121 lab=nb}
C {lab_pin.sym} 920 1090 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 920 1060 0 0 {name=l123 lab=vss}
T {4 units: 40 uA sink} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l124 lab=vcm_ref}
C {lab_pin.sym} 1200 1030 0 0 {name=l125 lab=cz}
T {22u square, 1 pF: Miller, 3 pF DAC load} 1240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1160 0 0 {name=R4 W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1130 0 0 {name=l126 lab=cz}
C {lab_pin.sym} 1200 1190 0 0 {name=l127 lab=o1}
C {lab_pin.sym} 1180 1160 0 0 {name=l128 lab=vss}
T {W 1u L 8.5u: 3 kohm nulling zero} 1240 1140 0 0 0.2 0.2 {}
T {input common mode 0.65 vdd, divider} -400 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1340 0 0 {name=R5 W=1 L=43.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1310 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 0 1370 0 0 {name=l130 lab=vdiv}
C {lab_pin.sym} -20 1340 0 0 {name=l131 lab=vss}
T {W 1u L 43.1u: 14.4 kohm, 0.35 vdd drop} 40 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1340 0 0 {name=R6 W=1 L=81.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1310 0 0 {name=l132 lab=vdiv}
C {lab_pin.sym} 300 1370 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 280 1340 0 0 {name=l134 lab=vss}
T {W 1u L 81.3u: 26.8 kohm, 45 uA divider, 9 kohm source} 340 1320 0 0 0.2 0.2 {}
T {vcm_in buffer: low source impedance for the pad common mode} -400 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M50 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l200 lab=a3}
C {lab_pin.sym} -20 1540 0 0 {name=l201 lab=vcm_in}
C {lab_pin.sym} 20 1570 0 0 {name=l202 lab=t3}
C {lab_pin.sym} 20 1540 0 0 {name=l203 lab=vss}
T {W 2u L 1u: matching} 40 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=M51 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l204 lab=o2}
C {lab_pin.sym} 280 1540 0 0 {name=l205 lab=vdiv}
C {lab_pin.sym} 320 1570 0 0 {name=l206 lab=t3}
C {lab_pin.sym} 320 1540 0 0 {name=l207 lab=vss}
T {as M50} 340 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=M52 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1510 0 0 {name=l208 lab=t3}
C {lab_pin.sym} 580 1540 0 0 {name=l209 lab=nb}
C {lab_pin.sym} 620 1570 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 620 1540 0 0 {name=l211 lab=vss}
T {W 2u L 1u: 10 uA tail} 640 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1700 0 0 {name=M53 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l213 lab=a3}
C {lab_pin.sym} 20 1730 0 0 {name=l214 lab=a3}
C {lab_pin.sym} 20 1700 0 0 {name=l215 lab=vdd}
T {W 2u L 0.5u lvt: mirror load} 40 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1700 0 0 {name=M54 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 280 1700 0 0 {name=l217 lab=a3}
C {lab_pin.sym} 320 1730 0 0 {name=l218 lab=o2}
C {lab_pin.sym} 320 1700 0 0 {name=l219 lab=vdd}
T {as M53} 340 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1700 0 0 {name=M55 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 580 1700 0 0 {name=l221 lab=o2}
C {lab_pin.sym} 620 1730 0 0 {name=l222 lab=vcm_in}
C {lab_pin.sym} 620 1700 0 0 {name=l223 lab=vdd}
T {W 32u L 0.5u lvt: sources the 0.5 mA start-up charge} 640 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=M56 L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l224 lab=vcm_in}
C {lab_pin.sym} 880 1700 0 0 {name=l225 lab=nb}
C {lab_pin.sym} 920 1730 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 920 1700 0 0 {name=l227 lab=vss}
T {8 units: 80 uA sink, output gm for 20 dB loop gain at 1 kHz} 940 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1640 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1610 0 0 {name=l228 lab=vcm_in}
C {lab_pin.sym} 1200 1670 0 0 {name=l229 lab=cz2}
T {22u square, 1 pF: Miller, phase margin near 100 degrees into the feed} 1240 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R7 W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l230 lab=cz2}
C {lab_pin.sym} 1200 1830 0 0 {name=l231 lab=o2}
C {lab_pin.sym} 1180 1800 0 0 {name=l232 lab=vss}
T {W 1u L 8.5u: 3 kohm nulling zero} 1240 1780 0 0 0.2 0.2 {}
