v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier_upper: two-stage, NMOS input, Cc fed back through a current buffer} -380 -1300 0 0 0.5 0.5 {}
C {iopin.sym} -380 -1160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -380 -200 0 1 {name=p2 lab=vss}
C {ipin.sym} 520 -600 0 1 {name=p3 lab=inp}
C {ipin.sym} 0 -600 0 0 {name=p4 lab=fb}
C {opin.sym} 3120 -620 0 0 {name=p5 lab=out}
C {ipin.sym} 140 -340 0 0 {name=p6 lab=vbn}
C {ipin.sym} 2400 -1060 0 0 {name=p7 lab=en}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -180 -1060 0 1 {name=M14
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
T {1.6 uA from the mirror
into vb} -330 -960 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -1060 0 1 {name=M3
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
T {720 um2 at L = 12: 0.6 mV sigma at
the input; |Vgs| near 1.4 V keeps the
pair saturated at the top tap} 100 -965 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -1060 0 0 {name=M4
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
T {mirror load} 430 -1020 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -710 0 0 {name=CD1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {76 fF: d1 lags vdd just enough that the
mirror pushes into the gate node the
current its capacitance to quiet nodes
needs to follow vdd} 100 -870 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -600 0 0 {name=M1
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
T {714 um2 a side, 0.43 mV sigma; W/L 3.6 for
40% more gm than 36/20, since vdd's rejection
is gm over the gate node's capacitance to
quiet nodes; body on vss} -340 -565 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -600 0 1 {name=M2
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
T {pair, inp side} 440 -570 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -340 0 0 {name=MTAIL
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
T {23/8: 2.3 times the 10/8 reference, about
24 uA; 0.4 V above saturation at the
lowest tap, ss_cold} 270 -300 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -600 0 1 {name=M11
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
T {near M7's current density, so that x
sits near M12's |Vgs|, 0.7 to 0.9 V,
above M9's 0.3 to 0.4 V of saturation} 720 -805 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -340 0 1 {name=M12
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
T {lower diode
of vb} 750 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -480 0 0 {name=MCB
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
T {1.1 pF on vb, which M7's
gate-source capacitance
would otherwise pull
along with x} 930 -428 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -600 0 0 {name=M13C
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
T {replica of M7, at
M7's voltages} 1160 -555 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -340 0 0 {name=M13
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
T {replica of M9} 1150 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -340 0 1 {name=MQ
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
T {copy of MCL through the replica:
M8 pushes MCL's current into the
gate node, which turns M5 off on a
fast rise, and cancels it at rest} 1350 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -340 0 0 {name=MCL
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
T {clamp: at M12's density, 0.5 uA at
rest; takes Cc's current when out
rises faster than M9's 3 uA allows} 1590 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -600 0 0 {name=M7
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
T {current buffer: common gate from vb, which
rests on vss, so x stands still while vdd ripples
and only out's own swing drives Cc into the
gate node; 3.6 uA, weak inversion} 1880 -800 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -340 0 0 {name=M9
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
T {buffer's sink, about 3 uA;
the same as M13} 1850 -290 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -470 0 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc of four 1.3 pF
units, to the buffer's
source x} 2010 -395 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -470 0 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 2170 -395 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -470 0 0 {name=CC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 2330 -395 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 -470 0 0 {name=CC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 2490 -395 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -1060 0 1 {name=M8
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
T {the buffer's current,
from vdd} 1140 -1000 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -1060 0 0 {name=M10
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
T {returns the replica's current to the gate
node through M8; |Vgs| near M5's so that
M13C's drain sits where M7's does} 1740 -1030 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2220 -880 2 1 {name=RD
L=63
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {30 kOhm in series with 0.3 pF to vdd: damps the inner
loop of out, Cc, M7, gate and M5, which rings near 40
MHz with 10 pF alone; to vdd, so it asks nothing of the
gate node when vdd ripples} 2240 -800 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -990 2 1 {name=CD model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 -1060 0 0 {name=MOFF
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
T {holds the second
stage off, gate at
vdd, while en is low} 2530 -990 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 -820 0 0 {name=M5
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
T {30/0.5: |Vgs| 1.1 to 1.4 V at 150 uA, close to the
mirror's, so the pair's drains sit alike and vdd
moves them alike; 15 uA with the gate 1.16 V
below vdd at ss_cold, inside the settle deck's
1.2 V; 7 fF of gate-drain overlap} 2840 -860 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 -340 0 0 {name=M6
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
T {14 units of the 10/8 reference,
150 uA class-A sink} 2750 -290 0 0 0.22 0.22 {}
N -200 -1060 -200 -1090 {lab=vdd}
N -200 -1090 -200 -1160 {lab=vdd}
N -200 -1030 -200 -990 {lab=vb}
N 80 -1060 80 -1090 {lab=vdd}
N 80 -1090 80 -1160 {lab=vdd}
N 400 -1060 400 -1090 {lab=vdd}
N 400 -1090 400 -1160 {lab=vdd}
N 120 -1060 240 -1060 {lab=d1}
N 240 -1060 360 -1060 {lab=d1}
N 240 -1060 240 -980 {lab=d1}
N 240 -980 80 -980 {lab=d1}
N -160 -1060 -120 -1060 {lab=d1}
N -120 -1060 -120 -940 {lab=d1}
N -120 -940 80 -940 {lab=d1}
N 80 -1030 80 -980 {lab=d1}
N 80 -980 80 -940 {lab=d1}
N 80 -940 80 -800 {lab=d1}
N 80 -800 80 -760 {lab=d1}
N 80 -760 200 -760 {lab=d1}
N 200 -760 200 -740 {lab=d1}
N 200 -680 200 -600 {lab=vss}
N 80 -760 80 -630 {lab=d1}
N 400 -1030 400 -820 {lab=gate}
N 400 -820 400 -630 {lab=gate}
N 40 -600 0 -600 {lab=fb}
N 440 -600 520 -600 {lab=inp}
N 80 -600 200 -600 {lab=vss}
N 400 -600 300 -600 {lab=vss}
N 80 -570 80 -510 {lab=tail}
N 80 -510 240 -510 {lab=tail}
N 240 -510 400 -510 {lab=tail}
N 400 -510 400 -570 {lab=tail}
N 240 -340 240 -310 {lab=vss}
N 240 -310 240 -200 {lab=vss}
N 240 -510 240 -440 {lab=tail}
N 240 -440 240 -370 {lab=tail}
N 140 -340 200 -340 {lab=vbn}
N 400 -820 600 -820 {lab=gate}
N 600 -820 1400 -820 {lab=gate}
N 1400 -820 1840 -820 {lab=gate}
N 1840 -820 2220 -820 {lab=gate}
N 2220 -820 2500 -820 {lab=gate}
N 2500 -820 2700 -820 {lab=gate}
N 740 -340 740 -310 {lab=vss}
N 740 -310 740 -200 {lab=vss}
N 740 -630 740 -670 {lab=vb}
N 740 -670 740 -720 {lab=vb}
N 780 -600 800 -600 {lab=vb}
N 800 -600 800 -670 {lab=vb}
N 800 -670 740 -670 {lab=vb}
N 740 -570 740 -500 {lab=vm}
N 740 -500 740 -440 {lab=vm}
N 740 -440 740 -370 {lab=vm}
N 780 -340 800 -340 {lab=vm}
N 800 -340 800 -440 {lab=vm}
N 800 -440 740 -440 {lab=vm}
N 740 -600 640 -600 {lab=vss}
N 640 -600 640 -200 {lab=vss}
N 920 -510 920 -480 {lab=vss}
N 920 -480 920 -450 {lab=vss}
N 920 -450 920 -200 {lab=vss}
N 880 -720 880 -480 {lab=vb}
N 740 -720 880 -720 {lab=vb}
N 880 -720 1100 -720 {lab=vb}
N 1100 -720 1800 -720 {lab=vb}
N 1140 -340 1140 -310 {lab=vss}
N 1140 -310 1140 -200 {lab=vss}
N 1100 -720 1100 -600 {lab=vb}
N 1140 -630 1140 -660 {lab=pd}
N 1140 -570 1140 -460 {lab=y}
N 1140 -460 1140 -370 {lab=y}
N 1140 -600 1240 -600 {lab=vss}
N 1100 -340 1060 -340 {lab=vbn}
N 1340 -340 1340 -310 {lab=vss}
N 1340 -310 1340 -200 {lab=vss}
N 1580 -340 1580 -310 {lab=vss}
N 1580 -310 1580 -200 {lab=vss}
N 1140 -460 1240 -460 {lab=y}
N 1240 -460 1340 -460 {lab=y}
N 1340 -460 1340 -370 {lab=y}
N 1380 -340 1440 -340 {lab=x}
N 1440 -340 1540 -340 {lab=x}
N 1440 -340 1440 -420 {lab=x}
N 1440 -420 1580 -420 {lab=x}
N 1580 -370 1580 -420 {lab=x}
N 1580 -420 1580 -490 {lab=x}
N 1580 -490 1680 -490 {lab=x}
N 1680 -490 1840 -490 {lab=x}
N 1840 -340 1840 -310 {lab=vss}
N 1840 -310 1840 -200 {lab=vss}
N 1800 -720 1800 -600 {lab=vb}
N 1840 -630 1840 -820 {lab=gate}
N 1840 -570 1840 -530 {lab=x}
N 1840 -530 1840 -490 {lab=x}
N 1840 -490 1840 -370 {lab=x}
N 1840 -600 1940 -600 {lab=vss}
N 1800 -340 1760 -340 {lab=vbn}
N 1840 -530 2000 -530 {lab=x}
N 2000 -530 2160 -530 {lab=x}
N 2160 -530 2320 -530 {lab=x}
N 2320 -530 2480 -530 {lab=x}
N 2000 -530 2000 -500 {lab=x}
N 2000 -440 2000 -410 {lab=out}
N 2160 -530 2160 -500 {lab=x}
N 2160 -440 2160 -410 {lab=out}
N 2320 -530 2320 -500 {lab=x}
N 2320 -440 2320 -410 {lab=out}
N 2480 -530 2480 -500 {lab=x}
N 2480 -440 2480 -410 {lab=out}
N 2000 -410 2160 -410 {lab=out}
N 2160 -410 2320 -410 {lab=out}
N 2320 -410 2480 -410 {lab=out}
N 2480 -410 2740 -410 {lab=out}
N 1400 -1060 1400 -1090 {lab=vdd}
N 1400 -1090 1400 -1160 {lab=vdd}
N 1640 -1060 1640 -1090 {lab=vdd}
N 1640 -1090 1640 -1160 {lab=vdd}
N 1440 -1060 1520 -1060 {lab=pd}
N 1520 -1060 1600 -1060 {lab=pd}
N 1520 -1060 1520 -980 {lab=pd}
N 1520 -980 1640 -980 {lab=pd}
N 1640 -1030 1640 -980 {lab=pd}
N 1640 -980 1640 -950 {lab=pd}
N 1400 -1030 1400 -820 {lab=gate}
N 2220 -850 2220 -820 {lab=gate}
N 2220 -910 2220 -940 {lab=sn}
N 2220 -940 2220 -960 {lab=sn}
N 2220 -1020 2220 -1160 {lab=vdd}
N 2200 -880 2140 -880 {lab=vss}
N 2500 -1060 2500 -1090 {lab=vdd}
N 2500 -1090 2500 -1160 {lab=vdd}
N 2400 -1060 2460 -1060 {lab=en}
N 2500 -1030 2500 -820 {lab=gate}
N 2740 -820 2740 -850 {lab=vdd}
N 2740 -850 2740 -1160 {lab=vdd}
N 2740 -340 2740 -310 {lab=vss}
N 2740 -310 2740 -200 {lab=vss}
N 2740 -790 2740 -620 {lab=out}
N 2740 -620 2740 -410 {lab=out}
N 2740 -410 2740 -370 {lab=out}
N 2740 -620 3120 -620 {lab=out}
N 2700 -340 2660 -340 {lab=vbn}
N -380 -1160 -200 -1160 {lab=vdd}
N -200 -1160 80 -1160 {lab=vdd}
N 80 -1160 400 -1160 {lab=vdd}
N 400 -1160 1400 -1160 {lab=vdd}
N 1400 -1160 1640 -1160 {lab=vdd}
N 1640 -1160 2220 -1160 {lab=vdd}
N 2220 -1160 2500 -1160 {lab=vdd}
N 2500 -1160 2740 -1160 {lab=vdd}
N -380 -200 240 -200 {lab=vss}
N 240 -200 640 -200 {lab=vss}
N 640 -200 740 -200 {lab=vss}
N 740 -200 920 -200 {lab=vss}
N 920 -200 1140 -200 {lab=vss}
N 1140 -200 1340 -200 {lab=vss}
N 1340 -200 1580 -200 {lab=vss}
N 1580 -200 1840 -200 {lab=vss}
N 1840 -200 2740 -200 {lab=vss}
C {lab_pin.sym} -200 -990 0 0 {name=l1 sig_type=std_logic lab=vb}
C {lab_pin.sym} 80 -800 0 0 {name=l2 sig_type=std_logic lab=d1}
C {lab_pin.sym} 200 -600 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -440 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -820 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 740 -720 0 0 {name=l7 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 -500 0 0 {name=l8 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1140 -660 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1240 -600 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -340 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 -460 0 1 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} 1680 -490 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1940 -600 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -340 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1640 -950 0 1 {name=l16 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2220 -940 0 0 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2140 -880 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 -340 0 0 {name=l19 sig_type=std_logic lab=vbn}
