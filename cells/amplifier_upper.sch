v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier_upper: two-stage, NMOS input, Cc fed back through a current buffer} -560 -760 0 0 0.5 0.5 {}
C {iopin.sym} -560 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 640 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 0 0 0 {name=p4 lab=fb}
C {opin.sym} 2400 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -560 160 0 0 {name=p6 lab=vbn}
C {ipin.sym} -560 -160 0 0 {name=p7 lab=en}
N -560 -640 -500 -640 {lab=vdd}
C {lab_pin.sym} -500 -640 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -560 640 -500 640 {lab=vss}
C {lab_pin.sym} -500 640 0 1 {name=l2 sig_type=std_logic lab=vss}
N -560 -80 -500 -80 {lab=inp}
C {lab_pin.sym} -500 -80 0 1 {name=l3 sig_type=std_logic lab=inp}
N -560 0 -500 0 {lab=fb}
C {lab_pin.sym} -500 0 0 1 {name=l4 sig_type=std_logic lab=fb}
N -560 160 -500 160 {lab=vbn}
C {lab_pin.sym} -500 160 0 1 {name=l5 sig_type=std_logic lab=vbn}
N -560 -160 -500 -160 {lab=en}
C {lab_pin.sym} -500 -160 0 1 {name=l6 sig_type=std_logic lab=en}
N 2400 -120 2340 -120 {lab=out}
C {lab_pin.sym} 2340 -120 0 0 {name=l7 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -440 0 0 {name=M3
W=60
L=12
nf=2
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
N -280 -470 -280 -500 {lab=vdd}
C {lab_pin.sym} -280 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
N -280 -410 -280 -380 {lab=d1}
C {lab_pin.sym} -280 -380 0 1 {name=l9 sig_type=std_logic lab=d1}
N -320 -440 -360 -440 {lab=d1}
C {lab_pin.sym} -360 -440 0 0 {name=l10 sig_type=std_logic lab=d1}
N -280 -440 -240 -440 {lab=vdd}
C {lab_pin.sym} -240 -440 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {720 um2 at L = 12: 0.6 mV sigma at the input; |Vgs| near
1.4 V keeps the pair saturated at the top tap} -220 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -240 0 0 {name=M4
W=60
L=12
nf=2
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
N -280 -270 -280 -300 {lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
N -280 -210 -280 -180 {lab=gate}
C {lab_pin.sym} -280 -180 0 1 {name=l13 sig_type=std_logic lab=gate}
N -320 -240 -360 -240 {lab=d1}
C {lab_pin.sym} -360 -240 0 0 {name=l14 sig_type=std_logic lab=d1}
N -280 -240 -240 -240 {lab=vdd}
C {lab_pin.sym} -240 -240 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {mirror load} -220 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -40 0 0 {name=M1
W=51
L=14
nf=2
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
N -280 -70 -280 -100 {lab=d1}
C {lab_pin.sym} -280 -100 0 1 {name=l16 sig_type=std_logic lab=d1}
N -280 -10 -280 20 {lab=tail}
C {lab_pin.sym} -280 20 0 1 {name=l17 sig_type=std_logic lab=tail}
N -320 -40 -360 -40 {lab=fb}
C {lab_pin.sym} -360 -40 0 0 {name=l18 sig_type=std_logic lab=fb}
N -280 -40 -240 -40 {lab=vss}
C {lab_pin.sym} -240 -40 0 1 {name=l19 sig_type=std_logic lab=vss}
T {714 um2 a side, 0.43 mV sigma; W/L 3.6 for 40% more gm
than 36/20, since vdd's rejection is gm over the gate
node's capacitance to quiet nodes; body on vss} -220 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 160 0 0 {name=M2
W=51
L=14
nf=2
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
N -280 130 -280 100 {lab=gate}
C {lab_pin.sym} -280 100 0 1 {name=l20 sig_type=std_logic lab=gate}
N -280 190 -280 220 {lab=tail}
C {lab_pin.sym} -280 220 0 1 {name=l21 sig_type=std_logic lab=tail}
N -320 160 -360 160 {lab=inp}
C {lab_pin.sym} -360 160 0 0 {name=l22 sig_type=std_logic lab=inp}
N -280 160 -240 160 {lab=vss}
C {lab_pin.sym} -240 160 0 1 {name=l23 sig_type=std_logic lab=vss}
T {pair, inp side} -220 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 360 0 0 {name=MTAIL
W=23
L=8
nf=2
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
N -280 330 -280 300 {lab=tail}
C {lab_pin.sym} -280 300 0 1 {name=l24 sig_type=std_logic lab=tail}
N -280 390 -280 420 {lab=vss}
C {lab_pin.sym} -280 420 0 1 {name=l25 sig_type=std_logic lab=vss}
N -320 360 -360 360 {lab=vbn}
C {lab_pin.sym} -360 360 0 0 {name=l26 sig_type=std_logic lab=vbn}
N -280 360 -240 360 {lab=vss}
C {lab_pin.sym} -240 360 0 1 {name=l27 sig_type=std_logic lab=vss}
T {23/8: 2.3 times the 10/8 reference, about 24 uA; 0.4 V
above saturation at the lowest tap, ss_cold} -220 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 540 0 0 {name=CD1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N -300 510 -300 480 {lab=d1}
C {lab_pin.sym} -300 480 0 1 {name=l28 sig_type=std_logic lab=d1}
N -300 570 -300 600 {lab=vss}
C {lab_pin.sym} -300 600 0 1 {name=l29 sig_type=std_logic lab=vss}
T {76 fF: d1 lags vdd just enough that the mirror pushes
into the gate node the current its capacitance to quiet
nodes needs to follow vdd} -260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -240 0 0 {name=M7
W=10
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
N 520 -270 520 -300 {lab=gate}
C {lab_pin.sym} 520 -300 0 1 {name=l30 sig_type=std_logic lab=gate}
N 520 -210 520 -180 {lab=x}
C {lab_pin.sym} 520 -180 0 1 {name=l31 sig_type=std_logic lab=x}
N 480 -240 440 -240 {lab=vb}
C {lab_pin.sym} 440 -240 0 0 {name=l32 sig_type=std_logic lab=vb}
N 520 -240 560 -240 {lab=vss}
C {lab_pin.sym} 560 -240 0 1 {name=l33 sig_type=std_logic lab=vss}
T {current buffer: common gate from vb, which rests on vss,
so x stands still while vdd ripples and only out's own
swing drives Cc into the gate node; 3.6 uA, weak
inversion} 580 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -40 0 0 {name=M9
W=5.75
L=16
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
N 520 -70 520 -100 {lab=x}
C {lab_pin.sym} 520 -100 0 1 {name=l34 sig_type=std_logic lab=x}
N 520 -10 520 20 {lab=vss}
C {lab_pin.sym} 520 20 0 1 {name=l35 sig_type=std_logic lab=vss}
N 480 -40 440 -40 {lab=vbn}
C {lab_pin.sym} 440 -40 0 0 {name=l36 sig_type=std_logic lab=vbn}
N 520 -40 560 -40 {lab=vss}
C {lab_pin.sym} 560 -40 0 1 {name=l37 sig_type=std_logic lab=vss}
T {buffer's sink, about 3 uA; the same as M13} 580 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 160 0 0 {name=MCL
W=4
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
N 520 130 520 100 {lab=x}
C {lab_pin.sym} 520 100 0 1 {name=l38 sig_type=std_logic lab=x}
N 520 190 520 220 {lab=vss}
C {lab_pin.sym} 520 220 0 1 {name=l39 sig_type=std_logic lab=vss}
N 480 160 440 160 {lab=x}
C {lab_pin.sym} 440 160 0 0 {name=l40 sig_type=std_logic lab=x}
N 520 160 560 160 {lab=vss}
C {lab_pin.sym} 560 160 0 1 {name=l41 sig_type=std_logic lab=vss}
T {clamp: at M12's density, 0.5 uA at rest; takes Cc's
current when out rises faster than M9's 3 uA allows} 580 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 360 0 0 {name=MQ
W=4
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
N 520 330 520 300 {lab=y}
C {lab_pin.sym} 520 300 0 1 {name=l42 sig_type=std_logic lab=y}
N 520 390 520 420 {lab=vss}
C {lab_pin.sym} 520 420 0 1 {name=l43 sig_type=std_logic lab=vss}
N 480 360 440 360 {lab=x}
C {lab_pin.sym} 440 360 0 0 {name=l44 sig_type=std_logic lab=x}
N 520 360 560 360 {lab=vss}
C {lab_pin.sym} 560 360 0 1 {name=l45 sig_type=std_logic lab=vss}
T {copy of MCL through the replica: M8 pushes MCL's current
into the gate node, which turns M5 off on a fast rise,
and cancels it at rest} 580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -240 0 0 {name=M13C
W=10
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
N 1120 -270 1120 -300 {lab=pd}
C {lab_pin.sym} 1120 -300 0 1 {name=l46 sig_type=std_logic lab=pd}
N 1120 -210 1120 -180 {lab=y}
C {lab_pin.sym} 1120 -180 0 1 {name=l47 sig_type=std_logic lab=y}
N 1080 -240 1040 -240 {lab=vb}
C {lab_pin.sym} 1040 -240 0 0 {name=l48 sig_type=std_logic lab=vb}
N 1120 -240 1160 -240 {lab=vss}
C {lab_pin.sym} 1160 -240 0 1 {name=l49 sig_type=std_logic lab=vss}
T {replica of M7, at M7's voltages} 1180 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -40 0 0 {name=M13
W=5.75
L=16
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
N 1120 -70 1120 -100 {lab=y}
C {lab_pin.sym} 1120 -100 0 1 {name=l50 sig_type=std_logic lab=y}
N 1120 -10 1120 20 {lab=vss}
C {lab_pin.sym} 1120 20 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1080 -40 1040 -40 {lab=vbn}
C {lab_pin.sym} 1040 -40 0 0 {name=l52 sig_type=std_logic lab=vbn}
N 1120 -40 1160 -40 {lab=vss}
C {lab_pin.sym} 1160 -40 0 1 {name=l53 sig_type=std_logic lab=vss}
T {replica of M9} 1180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -440 0 0 {name=M10
W=60
L=12
nf=2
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
N 1120 -470 1120 -500 {lab=vdd}
C {lab_pin.sym} 1120 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1120 -410 1120 -380 {lab=pd}
C {lab_pin.sym} 1120 -380 0 1 {name=l55 sig_type=std_logic lab=pd}
N 1080 -440 1040 -440 {lab=pd}
C {lab_pin.sym} 1040 -440 0 0 {name=l56 sig_type=std_logic lab=pd}
N 1120 -440 1160 -440 {lab=vdd}
C {lab_pin.sym} 1160 -440 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {returns the replica's current to the gate node through
M8; |Vgs| near M5's so that M13C's drain sits where M7's
does} 1180 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 160 0 0 {name=M8
W=60
L=12
nf=2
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
N 1120 130 1120 100 {lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 1120 190 1120 220 {lab=gate}
C {lab_pin.sym} 1120 220 0 1 {name=l59 sig_type=std_logic lab=gate}
N 1080 160 1040 160 {lab=pd}
C {lab_pin.sym} 1040 160 0 0 {name=l60 sig_type=std_logic lab=pd}
N 1120 160 1160 160 {lab=vdd}
C {lab_pin.sym} 1160 160 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {the buffer's current, from vdd} 1180 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -440 0 0 {name=M14
W=7.5
L=12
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
N 1720 -470 1720 -500 {lab=vdd}
C {lab_pin.sym} 1720 -500 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 1720 -410 1720 -380 {lab=vb}
C {lab_pin.sym} 1720 -380 0 1 {name=l63 sig_type=std_logic lab=vb}
N 1680 -440 1640 -440 {lab=d1}
C {lab_pin.sym} 1640 -440 0 0 {name=l64 sig_type=std_logic lab=d1}
N 1720 -440 1760 -440 {lab=vdd}
C {lab_pin.sym} 1760 -440 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {1.6 uA from the mirror into vb} 1780 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -240 0 0 {name=M11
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1720 -270 1720 -300 {lab=vb}
C {lab_pin.sym} 1720 -300 0 1 {name=l66 sig_type=std_logic lab=vb}
N 1720 -210 1720 -180 {lab=vm}
C {lab_pin.sym} 1720 -180 0 1 {name=l67 sig_type=std_logic lab=vm}
N 1680 -240 1640 -240 {lab=vb}
C {lab_pin.sym} 1640 -240 0 0 {name=l68 sig_type=std_logic lab=vb}
N 1720 -240 1760 -240 {lab=vss}
C {lab_pin.sym} 1760 -240 0 1 {name=l69 sig_type=std_logic lab=vss}
T {near M7's current density, so that x sits near M12's
|Vgs|, 0.7 to 0.9 V, above M9's 0.3 to 0.4 V of
saturation} 1780 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -40 0 0 {name=M12
W=10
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
N 1720 -70 1720 -100 {lab=vm}
C {lab_pin.sym} 1720 -100 0 1 {name=l70 sig_type=std_logic lab=vm}
N 1720 -10 1720 20 {lab=vss}
C {lab_pin.sym} 1720 20 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1680 -40 1640 -40 {lab=vm}
C {lab_pin.sym} 1640 -40 0 0 {name=l72 sig_type=std_logic lab=vm}
N 1720 -40 1760 -40 {lab=vss}
C {lab_pin.sym} 1760 -40 0 1 {name=l73 sig_type=std_logic lab=vss}
T {lower diode of vb} 1780 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 160 0 0 {name=MCB
W=20
L=20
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
N 1720 130 1720 100 {lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1720 190 1720 220 {lab=vss}
C {lab_pin.sym} 1720 220 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1680 160 1640 160 {lab=vb}
C {lab_pin.sym} 1640 160 0 0 {name=l76 sig_type=std_logic lab=vb}
N 1720 160 1760 160 {lab=vss}
C {lab_pin.sym} 1760 160 0 1 {name=l77 sig_type=std_logic lab=vss}
T {1.1 pF on vb, which M7's gate-source capacitance would
otherwise pull along with x} 1780 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -440 0 0 {name=M5
W=30
L=0.5
nf=3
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
N 2220 -470 2220 -500 {lab=vdd}
C {lab_pin.sym} 2220 -500 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 2220 -410 2220 -380 {lab=out}
C {lab_pin.sym} 2220 -380 0 1 {name=l79 sig_type=std_logic lab=out}
N 2180 -440 2140 -440 {lab=gate}
C {lab_pin.sym} 2140 -440 0 0 {name=l80 sig_type=std_logic lab=gate}
N 2220 -440 2260 -440 {lab=vdd}
C {lab_pin.sym} 2260 -440 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {30/0.5: |Vgs| 1.1 to 1.4 V at 150 uA, close to the
mirror's, so the pair's drains sit alike and vdd moves
them alike; 15 uA with the gate 1.16 V below vdd at
ss_cold, inside the settle deck's 1.2 V; 7 fF of gate-
drain overlap} 2280 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -40 0 0 {name=M6
W=140
L=8
nf=14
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
N 2220 -70 2220 -100 {lab=out}
C {lab_pin.sym} 2220 -100 0 1 {name=l82 sig_type=std_logic lab=out}
N 2220 -10 2220 20 {lab=vss}
C {lab_pin.sym} 2220 20 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2180 -40 2140 -40 {lab=vbn}
C {lab_pin.sym} 2140 -40 0 0 {name=l84 sig_type=std_logic lab=vbn}
N 2220 -40 2260 -40 {lab=vss}
C {lab_pin.sym} 2260 -40 0 1 {name=l85 sig_type=std_logic lab=vss}
T {14 units of the 10/8 reference, 150 uA class-A sink} 2280 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 160 0 0 {name=MOFF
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
N 2220 130 2220 100 {lab=vdd}
C {lab_pin.sym} 2220 100 0 1 {name=l86 sig_type=std_logic lab=vdd}
N 2220 190 2220 220 {lab=gate}
C {lab_pin.sym} 2220 220 0 1 {name=l87 sig_type=std_logic lab=gate}
N 2180 160 2140 160 {lab=en}
C {lab_pin.sym} 2140 160 0 0 {name=l88 sig_type=std_logic lab=en}
N 2220 160 2260 160 {lab=vdd}
C {lab_pin.sym} 2260 160 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {holds the second stage off, gate at vdd, while en is low} 2280 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 420 0 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 1600 390 1600 360 {lab=x}
C {lab_pin.sym} 1600 360 0 1 {name=l90 sig_type=std_logic lab=x}
N 1600 450 1600 480 {lab=out}
C {lab_pin.sym} 1600 480 0 1 {name=l91 sig_type=std_logic lab=out}
T {Cc of four 1.3 pF units, to the buffer's source x} 1640 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 420 0 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 1760 390 1760 360 {lab=x}
C {lab_pin.sym} 1760 360 0 1 {name=l92 sig_type=std_logic lab=x}
N 1760 450 1760 480 {lab=out}
C {lab_pin.sym} 1760 480 0 1 {name=l93 sig_type=std_logic lab=out}
T {Cc unit} 1800 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 420 0 0 {name=CC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 1920 390 1920 360 {lab=x}
C {lab_pin.sym} 1920 360 0 1 {name=l94 sig_type=std_logic lab=x}
N 1920 450 1920 480 {lab=out}
C {lab_pin.sym} 1920 480 0 1 {name=l95 sig_type=std_logic lab=out}
T {Cc unit} 1960 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 420 0 0 {name=CC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2080 390 2080 360 {lab=x}
C {lab_pin.sym} 2080 360 0 1 {name=l96 sig_type=std_logic lab=x}
N 2080 450 2080 480 {lab=out}
C {lab_pin.sym} 2080 480 0 1 {name=l97 sig_type=std_logic lab=out}
T {Cc unit} 2120 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 600 0 0 {name=RD
L=63
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2200 570 2200 540 {lab=gate}
C {lab_pin.sym} 2200 540 0 1 {name=l98 sig_type=std_logic lab=gate}
N 2200 630 2200 660 {lab=sn}
C {lab_pin.sym} 2200 660 0 1 {name=l99 sig_type=std_logic lab=sn}
N 2180 600 2140 600 {lab=vss}
C {lab_pin.sym} 2140 600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {30 kOhm in series with 0.3 pF to vdd: damps the inner
loop of out, Cc, M7, gate and M5, which rings near 40
MHz with 10 pF alone; to vdd, so it asks nothing of the
gate node when vdd ripples} 2240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=CD model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 2500 570 2500 540 {lab=sn}
C {lab_pin.sym} 2500 540 0 1 {name=l101 sig_type=std_logic lab=sn}
N 2500 630 2500 660 {lab=vdd}
C {lab_pin.sym} 2500 660 0 1 {name=l102 sig_type=std_logic lab=vdd}
