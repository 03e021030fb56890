v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector: pair, diode loads and two skewed comparators} -160 -340 0 0 0.5 0.5 {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -120 -210 0 0 {name=p4 lab=fb}
C {ipin.sym} -120 -180 0 0 {name=p5 lab=vbp}
C {ipin.sym} -120 -150 0 0 {name=p6 lab=en_n}
C {opin.sym} -120 -120 0 0 {name=p7 lab=pull_up_n}
C {opin.sym} -120 -90 0 0 {name=p8 lab=pull_down}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=M4
W=88
L=8
nf=44
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 180 -240 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=vdd}
T {44 units of 2/8, 24 uA; small units move delta in 12 mV steps} 240 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -240 0 0 {name=M5
W=80
L=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -270 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 640 -210 0 1 {name=l6 lab=d7}
C {lab_pin.sym} 600 -240 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 640 -240 0 1 {name=l8 lab=tail}
T {gm near 90 uS sets the dead zone, and 640 um2 keeps its offset small} 660 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -240 0 0 {name=M6
W=80
L=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 -270 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1060 -210 0 1 {name=l10 lab=d8}
C {lab_pin.sym} 1020 -240 0 0 {name=l11 lab=fb}
C {lab_pin.sym} 1060 -240 0 1 {name=l12 lab=tail}
T {pair, fb side} 1080 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -240 0 0 {name=M7
W=15
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 -270 0 1 {name=l13 lab=d7}
C {lab_pin.sym} 1480 -210 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1440 -240 0 0 {name=l15 lab=d7}
C {lab_pin.sym} 1480 -240 0 1 {name=l16 lab=vss}
T {inp-side diode, as M8} 1500 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -40 0 0 {name=M8
W=15
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l17 lab=d8}
C {lab_pin.sym} 220 -10 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 180 -40 0 0 {name=l19 lab=d8}
C {lab_pin.sym} 220 -40 0 1 {name=l20 lab=vss}
T {fb-side diode; L = 12 cuts the error of M9 near vdd by a third} 240 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -40 0 0 {name=M9
W=15
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -70 0 1 {name=l21 lab=pull_up_n}
C {lab_pin.sym} 640 -10 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 600 -40 0 0 {name=l23 lab=d8}
C {lab_pin.sym} 640 -40 0 1 {name=l24 lab=vss}
T {1:1 with M8} 660 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -40 0 0 {name=M10
W=54
L=8
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 -70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1060 -10 0 1 {name=l26 lab=pull_up_n}
C {lab_pin.sym} 1020 -40 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 1060 -40 0 1 {name=l28 lab=vdd}
T {27 units: I/2 + 5 units, sized at vin = 0.5 V and ff_cold} 1080 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -40 0 0 {name=M11
W=15
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 -70 0 1 {name=l29 lab=pull_down}
C {lab_pin.sym} 1480 -10 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1440 -40 0 0 {name=l31 lab=d8}
C {lab_pin.sym} 1480 -40 0 1 {name=l32 lab=vss}
T {1:1 with M8} 1500 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=M12
W=34
L=8
nf=17
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 190 0 1 {name=l34 lab=pull_down}
C {lab_pin.sym} 180 160 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 220 160 0 1 {name=l36 lab=vdd}
T {17 units: I/2 - 5 units, sized at vin = 2.5 V} 240 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 160 0 0 {name=MDP
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 640 190 0 1 {name=l38 lab=pull_up_n}
C {lab_pin.sym} 600 160 0 0 {name=l39 lab=pull_up_n}
C {lab_pin.sym} 640 160 0 1 {name=l40 lab=vdd}
T {boost pull-up mirror input} 660 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 160 0 0 {name=MDN
W=3
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 130 0 1 {name=l41 lab=pull_down}
C {lab_pin.sym} 1060 190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l43 lab=pull_down}
C {lab_pin.sym} 1060 160 0 1 {name=l44 lab=vss}
T {boost pull-down mirror input} 1080 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 160 0 0 {name=MOFFP
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 190 0 1 {name=l46 lab=pull_up_n}
C {lab_pin.sym} 1440 160 0 0 {name=l47 lab=en}
C {lab_pin.sym} 1480 160 0 1 {name=l48 lab=vdd}
T {holds pull_up_n at vdd when disabled} 1500 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=MOFFN
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 1 {name=l49 lab=pull_down}
C {lab_pin.sym} 220 390 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l51 lab=en_n}
C {lab_pin.sym} 220 360 0 1 {name=l52 lab=vss}
T {holds pull_down at vss when disabled} 240 400 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 360 0 0 {name=MINVP
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 640 390 0 1 {name=l54 lab=en}
C {lab_pin.sym} 600 360 0 0 {name=l55 lab=en_n}
C {lab_pin.sym} 640 360 0 1 {name=l56 lab=vdd}
T {local enable for MOFFP} 660 400 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 360 0 0 {name=MINVN
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 330 0 1 {name=l57 lab=en}
C {lab_pin.sym} 1060 390 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l59 lab=en_n}
C {lab_pin.sym} 1060 360 0 1 {name=l60 lab=vss}
T {local enable for MOFFP} 1080 400 0 0 0.22 0.22 {}
