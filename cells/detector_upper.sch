v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector_upper: NMOS pair, PMOS diode loads and two skewed comparators} 0 -720 0 0 0.5 0.5 {}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {ipin.sym} 440 -250 0 0 {name=p3 lab=inp}
C {ipin.sym} 1100 -250 0 1 {name=p4 lab=fb}
C {ipin.sym} 440 -100 0 0 {name=p5 lab=vbn}
C {ipin.sym} 100 -420 0 0 {name=p6 lab=en}
C {ipin.sym} 100 -340 0 0 {name=p7 lab=en_n}
C {opin.sym} 2720 -300 0 0 {name=p8 lab=pull_up_n}
C {opin.sym} 2720 -200 0 0 {name=p9 lab=pull_down}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 0 0 0 {name=M4
W=24
L=8
nf=48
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
T {tail: 48 units of 0.5/8, 23 uA from the 10/8 reference.
M10 and M12 take the same unit, whose 0.49 uA
moves a half-width by about 9 mV} 780 30 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -250 0 0 {name=M5
W=10
L=2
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
T {pair, inp side: two 5/2 units, gm near 107 uS at tt.
50 mV then takes 2.6 uA of deltaI and leaves
(1/2 - delta) I near 9 uA to swing each output} 200 -225 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -250 0 1 {name=M6
W=10
L=2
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
T {pair, fb side, as M5;
bodies on the substrate} 1010 -225 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -500 0 0 {name=M7
W=11
L=4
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
T {inp-side diode, as M8} 300 -520 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -500 0 1 {name=M8
W=11
L=4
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
T {fb-side diode: Vsg near 1.5 V leaves the pair
0.4 V over saturation at vdd - 0.5 V; 44 um2 a gate
on d8, which three gates share, lets the
comparators move within 5 ns of an edge} 1030 -400 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -500 0 0 {name=M9
W=11
L=4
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
T {1:1 with M8; its drain rests
near vdd - 0.65 V on the clamp} 1480 -400 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -500 0 0 {name=M11
W=11
L=4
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
T {1:1 with M8; near vss at its
threshold it sources a few
percent more than M8} 1860 -460 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=M12
W=9
L=8
nf=18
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
T {18 units: I/2 - 6 units,
2.6 uA of deltaI} 1480 -75 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=M10
W=15.5
L=8
nf=31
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
T {31 units: I/2 + 7 units. M11's gain
and M10's own low drain take about
0.6 uA of its deltaI (0.3 uA on the
pull-up side), so this side gets one
unit more to hold 50 mV at tt} 1860 -180 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 -500 0 0 {name=MDP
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
T {boost pull-up mirror input,
as MDP of detector: the
boost cell's K = 50 rests on it} 2170 -460 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=MDN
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
T {boost pull-down
mirror input, as
MDN of detector} 2540 -75 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -500 0 0 {name=MOFFP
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
T {holds pull_up_n at vdd
while en is low} 2450 -460 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 0 0 0 {name=MOFFN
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
T {holds pull_down at vss
while en_n is high} 2250 30 0 0 0.22 0.22 {}
N 0 -600 580 -600 {lab=vdd}
N 580 -600 680 -600 {lab=vdd}
N 680 -600 840 -600 {lab=vdd}
N 840 -600 940 -600 {lab=vdd}
N 940 -600 1460 -600 {lab=vdd}
N 1460 -600 1560 -600 {lab=vdd}
N 1560 -600 1840 -600 {lab=vdd}
N 1840 -600 1940 -600 {lab=vdd}
N 1940 -600 2160 -600 {lab=vdd}
N 2160 -600 2260 -600 {lab=vdd}
N 2260 -600 2440 -600 {lab=vdd}
N 2440 -600 2540 -600 {lab=vdd}
N 0 100 760 100 {lab=vss}
N 760 100 860 100 {lab=vss}
N 860 100 1460 100 {lab=vss}
N 1460 100 1560 100 {lab=vss}
N 1560 100 1840 100 {lab=vss}
N 1840 100 1940 100 {lab=vss}
N 1940 100 2240 100 {lab=vss}
N 2240 100 2340 100 {lab=vss}
N 2340 100 2520 100 {lab=vss}
N 2520 100 2620 100 {lab=vss}
N 580 -530 580 -600 {lab=vdd}
N 580 -500 680 -500 {lab=vdd}
N 680 -500 680 -600 {lab=vdd}
N 540 -500 520 -500 {lab=d7}
N 520 -500 520 -420 {lab=d7}
N 520 -420 580 -420 {lab=d7}
N 580 -470 580 -420 {lab=d7}
N 580 -420 580 -280 {lab=d7}
N 940 -530 940 -600 {lab=vdd}
N 940 -500 840 -500 {lab=vdd}
N 840 -500 840 -600 {lab=vdd}
N 980 -500 1000 -500 {lab=d8}
N 1000 -500 1000 -420 {lab=d8}
N 1000 -420 940 -420 {lab=d8}
N 940 -470 940 -420 {lab=d8}
N 940 -420 940 -280 {lab=d8}
N 1000 -420 1380 -420 {lab=d8}
N 1380 -420 1760 -420 {lab=d8}
N 1380 -420 1380 -500 {lab=d8}
N 1380 -500 1420 -500 {lab=d8}
N 1760 -420 1760 -500 {lab=d8}
N 1760 -500 1800 -500 {lab=d8}
N 440 -250 540 -250 {lab=inp}
N 580 -250 620 -250 {lab=vss}
N 1100 -250 980 -250 {lab=fb}
N 940 -250 900 -250 {lab=vss}
N 580 -220 580 -180 {lab=tail}
N 580 -180 760 -180 {lab=tail}
N 760 -180 940 -180 {lab=tail}
N 940 -180 940 -220 {lab=tail}
N 760 -180 760 -140 {lab=tail}
N 760 -140 760 -30 {lab=tail}
N 760 30 760 100 {lab=vss}
N 760 0 860 0 {lab=vss}
N 860 0 860 100 {lab=vss}
N 440 -100 700 -100 {lab=vbn}
N 700 -100 1400 -100 {lab=vbn}
N 1400 -100 1780 -100 {lab=vbn}
N 700 -100 700 0 {lab=vbn}
N 700 0 720 0 {lab=vbn}
N 1400 -100 1400 0 {lab=vbn}
N 1400 0 1420 0 {lab=vbn}
N 1780 -100 1780 0 {lab=vbn}
N 1780 0 1800 0 {lab=vbn}
N 1460 -530 1460 -600 {lab=vdd}
N 1460 -500 1560 -500 {lab=vdd}
N 1560 -500 1560 -600 {lab=vdd}
N 1460 -470 1460 -300 {lab=pull_up_n}
N 1460 -300 1460 -30 {lab=pull_up_n}
N 1460 30 1460 100 {lab=vss}
N 1460 0 1560 0 {lab=vss}
N 1560 0 1560 100 {lab=vss}
N 1840 -530 1840 -600 {lab=vdd}
N 1840 -500 1940 -500 {lab=vdd}
N 1940 -500 1940 -600 {lab=vdd}
N 1840 -470 1840 -200 {lab=pull_down}
N 1840 -200 1840 -30 {lab=pull_down}
N 1840 30 1840 100 {lab=vss}
N 1840 0 1940 0 {lab=vss}
N 1940 0 1940 100 {lab=vss}
N 2160 -530 2160 -600 {lab=vdd}
N 2160 -500 2260 -500 {lab=vdd}
N 2260 -500 2260 -600 {lab=vdd}
N 2160 -470 2160 -300 {lab=pull_up_n}
N 2120 -500 2100 -500 {lab=pull_up_n}
N 2100 -500 2100 -300 {lab=pull_up_n}
N 2440 -530 2440 -600 {lab=vdd}
N 2440 -500 2540 -500 {lab=vdd}
N 2540 -500 2540 -600 {lab=vdd}
N 2440 -470 2440 -300 {lab=pull_up_n}
N 2400 -500 2380 -500 {lab=en}
N 1460 -300 2100 -300 {lab=pull_up_n}
N 2100 -300 2160 -300 {lab=pull_up_n}
N 2160 -300 2440 -300 {lab=pull_up_n}
N 2440 -300 2720 -300 {lab=pull_up_n}
N 2240 -30 2240 -200 {lab=pull_down}
N 2240 30 2240 100 {lab=vss}
N 2240 0 2340 0 {lab=vss}
N 2340 0 2340 100 {lab=vss}
N 2200 0 2180 0 {lab=en_n}
N 2520 -30 2520 -200 {lab=pull_down}
N 2480 0 2460 0 {lab=pull_down}
N 2460 0 2460 -200 {lab=pull_down}
N 2520 30 2520 100 {lab=vss}
N 2520 0 2620 0 {lab=vss}
N 2620 0 2620 100 {lab=vss}
N 1840 -200 2240 -200 {lab=pull_down}
N 2240 -200 2460 -200 {lab=pull_down}
N 2460 -200 2520 -200 {lab=pull_down}
N 2520 -200 2720 -200 {lab=pull_down}
N 100 -420 160 -420 {lab=en}
N 100 -340 160 -340 {lab=en_n}
C {lab_pin.sym} 160 -420 0 1 {name=l1 lab=en}
C {lab_pin.sym} 160 -340 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} 2380 -500 0 0 {name=l3 lab=en}
C {lab_pin.sym} 2180 0 0 0 {name=l4 lab=en_n}
C {lab_pin.sym} 620 -250 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 900 -250 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 760 -140 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 -420 0 0 {name=l8 lab=d7}
C {lab_pin.sym} 1000 -420 0 1 {name=l9 lab=d8}
