v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
rx_thdac.sch    7-bit complementary current-steering threshold DAC
==============================================================} -300 -1300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -1100 0 0 {name=p1 lab=code6}
C {ipin.sym} -300 -1060 0 0 {name=p2 lab=code5}
C {ipin.sym} -300 -1020 0 0 {name=p3 lab=code4}
C {ipin.sym} -300 -980 0 0 {name=p4 lab=code3}
C {ipin.sym} -300 -940 0 0 {name=p5 lab=code2}
C {ipin.sym} -300 -900 0 0 {name=p6 lab=code1}
C {ipin.sym} -300 -860 0 0 {name=p7 lab=code0}
C {iopin.sym} -300 -820 0 0 {name=p8 lab=vcm_ref}
C {opin.sym} -300 -780 0 0 {name=p9 lab=refp}
C {opin.sym} -300 -740 0 0 {name=p10 lab=refn}
C {iopin.sym} -300 -700 0 0 {name=p11 lab=ibias}
C {iopin.sym} -300 -660 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -620 0 0 {name=p13 lab=vss}
T {Unit current 0.5 uA from ibias} 0 -1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M1 L=8.0 W=1.0 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 -670 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -20 -700 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 20 -700 0 0 {name=l17 lab=vss}
T {W 1u L 8u m 40: 20 uA in, low gm/Id for a 1.6% unit} 60 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=M2 L=8.0 W=1.0 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 420 -670 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 380 -700 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 420 -700 0 0 {name=l21 lab=vss}
T {m 40: 20 uA to the pfet diode, as large as M1} 460 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=M3 L=1.0 W=8.0 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -970 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 380 -1000 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 420 -1000 0 0 {name=l25 lab=vdd}
T {W 8u L 1u m 40: pfet diode, 0.5% against the units} 460 -985 0 0 0.2 0.2 {}
T {Weighted units: code 1 sources into refp and sinks from refn} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M4 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l27 lab=ps0}
C {lab_pin.sym} 980 -300 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 1020 -300 0 0 {name=l29 lab=vdd}
T {W 8u L 1u: Vdsat 73 mV, 68 mV over it at code 127 at ss, rc low} 1060 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l30 lab=ps0}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=refp}
C {lab_pin.sym} 880 -100 0 0 {name=l32 lab=cb0}
C {lab_pin.sym} 920 -100 0 0 {name=l33 lab=vdd}
T {switch, m follows the unit} 960 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l34 lab=ps0}
C {lab_pin.sym} 1120 -70 0 0 {name=l35 lab=refn}
C {lab_pin.sym} 1080 -100 0 0 {name=l36 lab=code0}
C {lab_pin.sym} 1120 -100 0 0 {name=l37 lab=vdd}
T {switch, m follows the unit} 1160 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l38 lab=refn}
C {lab_pin.sym} 920 180 0 0 {name=l39 lab=ns0}
C {lab_pin.sym} 880 150 0 0 {name=l40 lab=code0}
C {lab_pin.sym} 920 150 0 0 {name=l41 lab=vss}
T {switch, m follows the unit} 960 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l42 lab=refp}
C {lab_pin.sym} 1120 180 0 0 {name=l43 lab=ns0}
C {lab_pin.sym} 1080 150 0 0 {name=l44 lab=cb0}
C {lab_pin.sym} 1120 150 0 0 {name=l45 lab=vss}
T {switch, m follows the unit} 1160 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=M9 L=8.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l46 lab=ns0}
C {lab_pin.sym} 1020 380 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 350 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 1020 350 0 0 {name=l49 lab=vss}
T {W 1u L 8u: 1.6% unit sigma, 0.6 V of sink headroom} 1060 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l51 lab=cb0}
C {lab_pin.sym} 980 600 0 0 {name=l52 lab=code0}
C {lab_pin.sym} 1020 600 0 0 {name=l53 lab=vdd}
T {static code inverter} 1060 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l54 lab=cb0}
C {lab_pin.sym} 1020 780 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 980 750 0 0 {name=l56 lab=code0}
C {lab_pin.sym} 1020 750 0 0 {name=l57 lab=vss}
T {static code inverter} 1060 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M12 L=1.0 W=8.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1720 -270 0 0 {name=l59 lab=ps1}
C {lab_pin.sym} 1680 -300 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 1720 -300 0 0 {name=l61 lab=vdd}
T {m 2} 1760 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l62 lab=ps1}
C {lab_pin.sym} 1620 -70 0 0 {name=l63 lab=refp}
C {lab_pin.sym} 1580 -100 0 0 {name=l64 lab=cb1}
C {lab_pin.sym} 1620 -100 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l66 lab=ps1}
C {lab_pin.sym} 1820 -70 0 0 {name=l67 lab=refn}
C {lab_pin.sym} 1780 -100 0 0 {name=l68 lab=code1}
C {lab_pin.sym} 1820 -100 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l70 lab=refn}
C {lab_pin.sym} 1620 180 0 0 {name=l71 lab=ns1}
C {lab_pin.sym} 1580 150 0 0 {name=l72 lab=code1}
C {lab_pin.sym} 1620 150 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l74 lab=refp}
C {lab_pin.sym} 1820 180 0 0 {name=l75 lab=ns1}
C {lab_pin.sym} 1780 150 0 0 {name=l76 lab=cb1}
C {lab_pin.sym} 1820 150 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=M17 L=8.0 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 320 0 0 {name=l78 lab=ns1}
C {lab_pin.sym} 1720 380 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1680 350 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 1720 350 0 0 {name=l81 lab=vss}
T {m 2} 1760 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1720 630 0 0 {name=l83 lab=cb1}
C {lab_pin.sym} 1680 600 0 0 {name=l84 lab=code1}
C {lab_pin.sym} 1720 600 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 750 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 720 0 0 {name=l86 lab=cb1}
C {lab_pin.sym} 1720 780 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1680 750 0 0 {name=l88 lab=code1}
C {lab_pin.sym} 1720 750 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M20 L=1.0 W=8.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2420 -270 0 0 {name=l91 lab=ps2}
C {lab_pin.sym} 2380 -300 0 0 {name=l92 lab=pbias}
C {lab_pin.sym} 2420 -300 0 0 {name=l93 lab=vdd}
T {m 4} 2460 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l94 lab=ps2}
C {lab_pin.sym} 2320 -70 0 0 {name=l95 lab=refp}
C {lab_pin.sym} 2280 -100 0 0 {name=l96 lab=cb2}
C {lab_pin.sym} 2320 -100 0 0 {name=l97 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l98 lab=ps2}
C {lab_pin.sym} 2520 -70 0 0 {name=l99 lab=refn}
C {lab_pin.sym} 2480 -100 0 0 {name=l100 lab=code2}
C {lab_pin.sym} 2520 -100 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l102 lab=refn}
C {lab_pin.sym} 2320 180 0 0 {name=l103 lab=ns2}
C {lab_pin.sym} 2280 150 0 0 {name=l104 lab=code2}
C {lab_pin.sym} 2320 150 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 120 0 0 {name=l106 lab=refp}
C {lab_pin.sym} 2520 180 0 0 {name=l107 lab=ns2}
C {lab_pin.sym} 2480 150 0 0 {name=l108 lab=cb2}
C {lab_pin.sym} 2520 150 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=M25 L=8.0 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 320 0 0 {name=l110 lab=ns2}
C {lab_pin.sym} 2420 380 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2380 350 0 0 {name=l112 lab=ibias}
C {lab_pin.sym} 2420 350 0 0 {name=l113 lab=vss}
T {m 4} 2460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 2420 630 0 0 {name=l115 lab=cb2}
C {lab_pin.sym} 2380 600 0 0 {name=l116 lab=code2}
C {lab_pin.sym} 2420 600 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 720 0 0 {name=l118 lab=cb2}
C {lab_pin.sym} 2420 780 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2380 750 0 0 {name=l120 lab=code2}
C {lab_pin.sym} 2420 750 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=M28 L=1.0 W=8.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 3120 -270 0 0 {name=l123 lab=ps3}
C {lab_pin.sym} 3080 -300 0 0 {name=l124 lab=pbias}
C {lab_pin.sym} 3120 -300 0 0 {name=l125 lab=vdd}
T {m 8} 3160 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l126 lab=ps3}
C {lab_pin.sym} 3020 -70 0 0 {name=l127 lab=refp}
C {lab_pin.sym} 2980 -100 0 0 {name=l128 lab=cb3}
C {lab_pin.sym} 3020 -100 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l130 lab=ps3}
C {lab_pin.sym} 3220 -70 0 0 {name=l131 lab=refn}
C {lab_pin.sym} 3180 -100 0 0 {name=l132 lab=code3}
C {lab_pin.sym} 3220 -100 0 0 {name=l133 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 0 {name=l134 lab=refn}
C {lab_pin.sym} 3020 180 0 0 {name=l135 lab=ns3}
C {lab_pin.sym} 2980 150 0 0 {name=l136 lab=code3}
C {lab_pin.sym} 3020 150 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 120 0 0 {name=l138 lab=refp}
C {lab_pin.sym} 3220 180 0 0 {name=l139 lab=ns3}
C {lab_pin.sym} 3180 150 0 0 {name=l140 lab=cb3}
C {lab_pin.sym} 3220 150 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 350 0 0 {name=M33 L=8.0 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 320 0 0 {name=l142 lab=ns3}
C {lab_pin.sym} 3120 380 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3080 350 0 0 {name=l144 lab=ibias}
C {lab_pin.sym} 3120 350 0 0 {name=l145 lab=vss}
T {m 8} 3160 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 600 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 3120 630 0 0 {name=l147 lab=cb3}
C {lab_pin.sym} 3080 600 0 0 {name=l148 lab=code3}
C {lab_pin.sym} 3120 600 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 750 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 720 0 0 {name=l150 lab=cb3}
C {lab_pin.sym} 3120 780 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 3080 750 0 0 {name=l152 lab=code3}
C {lab_pin.sym} 3120 750 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -300 0 0 {name=M36 L=1.0 W=8.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 3820 -270 0 0 {name=l155 lab=ps4}
C {lab_pin.sym} 3780 -300 0 0 {name=l156 lab=pbias}
C {lab_pin.sym} 3820 -300 0 0 {name=l157 lab=vdd}
T {m 16} 3860 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -100 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 0 {name=l158 lab=ps4}
C {lab_pin.sym} 3720 -70 0 0 {name=l159 lab=refp}
C {lab_pin.sym} 3680 -100 0 0 {name=l160 lab=cb4}
C {lab_pin.sym} 3720 -100 0 0 {name=l161 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -100 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -130 0 0 {name=l162 lab=ps4}
C {lab_pin.sym} 3920 -70 0 0 {name=l163 lab=refn}
C {lab_pin.sym} 3880 -100 0 0 {name=l164 lab=code4}
C {lab_pin.sym} 3920 -100 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 150 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 120 0 0 {name=l166 lab=refn}
C {lab_pin.sym} 3720 180 0 0 {name=l167 lab=ns4}
C {lab_pin.sym} 3680 150 0 0 {name=l168 lab=code4}
C {lab_pin.sym} 3720 150 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 150 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 120 0 0 {name=l170 lab=refp}
C {lab_pin.sym} 3920 180 0 0 {name=l171 lab=ns4}
C {lab_pin.sym} 3880 150 0 0 {name=l172 lab=cb4}
C {lab_pin.sym} 3920 150 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 350 0 0 {name=M41 L=8.0 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 320 0 0 {name=l174 lab=ns4}
C {lab_pin.sym} 3820 380 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3780 350 0 0 {name=l176 lab=ibias}
C {lab_pin.sym} 3820 350 0 0 {name=l177 lab=vss}
T {m 16} 3860 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 570 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 3820 630 0 0 {name=l179 lab=cb4}
C {lab_pin.sym} 3780 600 0 0 {name=l180 lab=code4}
C {lab_pin.sym} 3820 600 0 0 {name=l181 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 750 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 720 0 0 {name=l182 lab=cb4}
C {lab_pin.sym} 3820 780 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3780 750 0 0 {name=l184 lab=code4}
C {lab_pin.sym} 3820 750 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -300 0 0 {name=M44 L=1.0 W=8.0 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -330 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 4520 -270 0 0 {name=l187 lab=ps5}
C {lab_pin.sym} 4480 -300 0 0 {name=l188 lab=pbias}
C {lab_pin.sym} 4520 -300 0 0 {name=l189 lab=vdd}
T {m 32} 4560 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -100 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -130 0 0 {name=l190 lab=ps5}
C {lab_pin.sym} 4420 -70 0 0 {name=l191 lab=refp}
C {lab_pin.sym} 4380 -100 0 0 {name=l192 lab=cb5}
C {lab_pin.sym} 4420 -100 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -100 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -130 0 0 {name=l194 lab=ps5}
C {lab_pin.sym} 4620 -70 0 0 {name=l195 lab=refn}
C {lab_pin.sym} 4580 -100 0 0 {name=l196 lab=code5}
C {lab_pin.sym} 4620 -100 0 0 {name=l197 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 150 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 120 0 0 {name=l198 lab=refn}
C {lab_pin.sym} 4420 180 0 0 {name=l199 lab=ns5}
C {lab_pin.sym} 4380 150 0 0 {name=l200 lab=code5}
C {lab_pin.sym} 4420 150 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 150 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 120 0 0 {name=l202 lab=refp}
C {lab_pin.sym} 4620 180 0 0 {name=l203 lab=ns5}
C {lab_pin.sym} 4580 150 0 0 {name=l204 lab=cb5}
C {lab_pin.sym} 4620 150 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 350 0 0 {name=M49 L=8.0 W=1.0 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 320 0 0 {name=l206 lab=ns5}
C {lab_pin.sym} 4520 380 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4480 350 0 0 {name=l208 lab=ibias}
C {lab_pin.sym} 4520 350 0 0 {name=l209 lab=vss}
T {m 32} 4560 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 600 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 4520 630 0 0 {name=l211 lab=cb5}
C {lab_pin.sym} 4480 600 0 0 {name=l212 lab=code5}
C {lab_pin.sym} 4520 600 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 750 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 720 0 0 {name=l214 lab=cb5}
C {lab_pin.sym} 4520 780 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 4480 750 0 0 {name=l216 lab=code5}
C {lab_pin.sym} 4520 750 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -300 0 0 {name=M52 L=1.0 W=8.0 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -330 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 5220 -270 0 0 {name=l219 lab=ps6}
C {lab_pin.sym} 5180 -300 0 0 {name=l220 lab=pbias}
C {lab_pin.sym} 5220 -300 0 0 {name=l221 lab=vdd}
T {m 64} 5260 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -100 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -130 0 0 {name=l222 lab=ps6}
C {lab_pin.sym} 5120 -70 0 0 {name=l223 lab=refp}
C {lab_pin.sym} 5080 -100 0 0 {name=l224 lab=cb6}
C {lab_pin.sym} 5120 -100 0 0 {name=l225 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -100 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -130 0 0 {name=l226 lab=ps6}
C {lab_pin.sym} 5320 -70 0 0 {name=l227 lab=refn}
C {lab_pin.sym} 5280 -100 0 0 {name=l228 lab=code6}
C {lab_pin.sym} 5320 -100 0 0 {name=l229 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 150 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 120 0 0 {name=l230 lab=refn}
C {lab_pin.sym} 5120 180 0 0 {name=l231 lab=ns6}
C {lab_pin.sym} 5080 150 0 0 {name=l232 lab=code6}
C {lab_pin.sym} 5120 150 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5300 150 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 120 0 0 {name=l234 lab=refp}
C {lab_pin.sym} 5320 180 0 0 {name=l235 lab=ns6}
C {lab_pin.sym} 5280 150 0 0 {name=l236 lab=cb6}
C {lab_pin.sym} 5320 150 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 350 0 0 {name=M57 L=8.0 W=1.0 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 320 0 0 {name=l238 lab=ns6}
C {lab_pin.sym} 5220 380 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 5180 350 0 0 {name=l240 lab=ibias}
C {lab_pin.sym} 5220 350 0 0 {name=l241 lab=vss}
T {m 64} 5260 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 600 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 570 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 5220 630 0 0 {name=l243 lab=cb6}
C {lab_pin.sym} 5180 600 0 0 {name=l244 lab=code6}
C {lab_pin.sym} 5220 600 0 0 {name=l245 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 750 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 720 0 0 {name=l246 lab=cb6}
C {lab_pin.sym} 5220 780 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 5180 750 0 0 {name=l248 lab=code6}
C {lab_pin.sym} 5220 750 0 0 {name=l249 lab=vss}
T {Outputs hang on vcm_ref} 0 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R1 W=1.41 L=7.57 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 0 1170 0 0 {name=l250 lab=refp}
C {lab_pin.sym} 0 1230 0 0 {name=l251 lab=rp1}
C {lab_pin.sym} -20 1200 0 0 {name=l252 lab=vss}
T {3 x 3 strips of W 1.41u L 7.57u: 2 kohm, step within 0.2% over corners} 30 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R2 W=1.41 L=7.57 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 400 1170 0 0 {name=l253 lab=refn}
C {lab_pin.sym} 400 1230 0 0 {name=l254 lab=rn1}
C {lab_pin.sym} 380 1200 0 0 {name=l255 lab=vss}
T {3 x 3 strips of W 1.41u L 7.57u: 2 kohm, step within 0.2% over corners} 430 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l256 lab=refp}
C {lab_pin.sym} 800 1230 0 0 {name=l257 lab=vss}
T {1 pF: steadies the reference through the evaluation} 830 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l258 lab=refn}
C {lab_pin.sym} 1200 1230 0 0 {name=l259 lab=vss}
T {1 pF: steadies the reference through the evaluation} 1230 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R3 W=1.41 L=7.57 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 0 1370 0 0 {name=l300 lab=rp1}
C {lab_pin.sym} 0 1430 0 0 {name=l301 lab=rp2}
C {lab_pin.sym} -20 1400 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R5 W=1.41 L=7.57 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 0 1570 0 0 {name=l303 lab=rp2}
C {lab_pin.sym} 0 1630 0 0 {name=l304 lab=vcm_ref}
C {lab_pin.sym} -20 1600 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=R4 W=1.41 L=7.57 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 400 1370 0 0 {name=l306 lab=rn1}
C {lab_pin.sym} 400 1430 0 0 {name=l307 lab=rn2}
C {lab_pin.sym} 380 1400 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=R6 W=1.41 L=7.57 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 400 1570 0 0 {name=l309 lab=rn2}
C {lab_pin.sym} 400 1630 0 0 {name=l310 lab=vcm_ref}
C {lab_pin.sym} 380 1600 0 0 {name=l311 lab=vss}
T {nine strips average the head and body mismatch} 30 1615 0 0 0.2 0.2 {}
