v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector: pair, diode loads and two skewed comparators} 0 -720 0 0 0.5 0.5 {}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {ipin.sym} 440 -250 0 0 {name=p3 lab=inp}
C {ipin.sym} 440 -360 0 0 {name=p4 lab=fb}
C {ipin.sym} 440 -400 0 0 {name=p5 lab=vbp}
C {ipin.sym} 100 -250 0 0 {name=p6 lab=en_n}
C {opin.sym} 2720 -300 0 0 {name=p7 lab=pull_up_n}
C {opin.sym} 2720 -200 0 0 {name=p8 lab=pull_down}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -500 0 0 {name=M4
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
T {44 units of 2/8, 24 uA; small units move delta in 12 mV steps} 770 -455 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -250 0 0 {name=M5
W=20
L=2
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
T {gm near 90 uS sets the dead zone; 40 um2 of gate keeps vdd off the tap} 590 -190 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -250 0 1 {name=M6
W=20
L=2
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
T {pair, fb side; wells on vdd so the tail does not charge them} 950 -215 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=M7
W=7.5
L=6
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
T {inp-side diode, as M8} 590 -55 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 1 {name=M8
W=7.5
L=6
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
T {fb-side diode; 45 um2 on its node, which three gates share, lets the comparators move within 10 ns} 1010 -55 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=M9
W=7.5
L=6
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
T {1:1 with M8} 1470 -55 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -500 0 0 {name=M10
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
T {27 units: I/2 + 5 units, sized at vin = 0.5 V and ff_cold} 1470 -455 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=M11
W=7.5
L=6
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
T {1:1 with M8} 1850 -55 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -500 0 0 {name=M12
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
T {17 units: I/2 - 5 units, sized at vin = 2.5 V} 1850 -455 0 0 0.22 0.22 {}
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
T {boost pull-up mirror input} 2170 -455 0 0 0.22 0.22 {}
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
T {boost pull-down mirror input} 2530 -55 0 0 0.22 0.22 {}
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
T {holds pull_up_n at vdd when disabled} 2450 -455 0 0 0.22 0.22 {}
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
T {holds pull_down at vss when disabled} 2250 -55 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -500 0 0 {name=MINVP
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
T {local enable for MOFFP} 250 -455 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=MINVN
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
T {local enable for MOFFP} 250 -55 0 0 0.22 0.22 {}
N 0 -600 240 -600 {lab=vdd}
N 240 -600 340 -600 {lab=vdd}
N 340 -600 760 -600 {lab=vdd}
N 760 -600 860 -600 {lab=vdd}
N 860 -600 1460 -600 {lab=vdd}
N 1460 -600 1560 -600 {lab=vdd}
N 1560 -600 1840 -600 {lab=vdd}
N 1840 -600 1940 -600 {lab=vdd}
N 1940 -600 2160 -600 {lab=vdd}
N 2160 -600 2260 -600 {lab=vdd}
N 2260 -600 2440 -600 {lab=vdd}
N 2440 -600 2540 -600 {lab=vdd}
N 0 100 240 100 {lab=vss}
N 240 100 340 100 {lab=vss}
N 340 100 580 100 {lab=vss}
N 580 100 680 100 {lab=vss}
N 680 100 840 100 {lab=vss}
N 840 100 940 100 {lab=vss}
N 940 100 1460 100 {lab=vss}
N 1460 100 1560 100 {lab=vss}
N 1560 100 1840 100 {lab=vss}
N 1840 100 1940 100 {lab=vss}
N 1940 100 2240 100 {lab=vss}
N 2240 100 2340 100 {lab=vss}
N 2340 100 2520 100 {lab=vss}
N 2520 100 2620 100 {lab=vss}
N 240 -530 240 -600 {lab=vdd}
N 240 -500 340 -500 {lab=vdd}
N 340 -500 340 -600 {lab=vdd}
N 240 30 240 100 {lab=vss}
N 240 0 340 0 {lab=vss}
N 340 0 340 100 {lab=vss}
N 100 -250 180 -250 {lab=en_n}
N 200 -500 180 -500 {lab=en_n}
N 180 -500 180 -250 {lab=en_n}
N 180 -250 180 0 {lab=en_n}
N 180 0 200 0 {lab=en_n}
N 240 -470 240 -200 {lab=en}
N 240 -30 240 -200 {lab=en}
N 240 -200 290 -200 {lab=en}
N 760 -530 760 -600 {lab=vdd}
N 760 -500 860 -500 {lab=vdd}
N 860 -500 860 -600 {lab=vdd}
N 720 -500 700 -500 {lab=vbp}
N 700 -500 700 -400 {lab=vbp}
N 440 -400 700 -400 {lab=vbp}
N 700 -400 1400 -400 {lab=vbp}
N 1400 -400 1780 -400 {lab=vbp}
N 760 -470 760 -320 {lab=tail}
N 760 -320 760 -280 {lab=tail}
N 580 -280 760 -280 {lab=tail}
N 580 -250 620 -250 {lab=vdd}
N 940 -280 760 -280 {lab=tail}
N 940 -250 900 -250 {lab=vdd}
N 440 -250 540 -250 {lab=inp}
N 440 -360 1020 -360 {lab=fb}
N 1020 -360 1020 -250 {lab=fb}
N 1020 -250 980 -250 {lab=fb}
N 580 -220 580 -80 {lab=d7}
N 580 -80 580 -30 {lab=d7}
N 540 0 520 0 {lab=d7}
N 520 0 520 -80 {lab=d7}
N 520 -80 580 -80 {lab=d7}
N 580 30 580 100 {lab=vss}
N 580 0 680 0 {lab=vss}
N 680 0 680 100 {lab=vss}
N 940 -220 940 -80 {lab=d8}
N 940 -80 940 -30 {lab=d8}
N 980 0 1000 0 {lab=d8}
N 1000 0 1000 -80 {lab=d8}
N 1000 -80 940 -80 {lab=d8}
N 940 30 940 100 {lab=vss}
N 940 0 840 0 {lab=vss}
N 840 0 840 100 {lab=vss}
N 1000 0 1380 0 {lab=d8}
N 1380 0 1420 0 {lab=d8}
N 1380 0 1380 -120 {lab=d8}
N 1380 -120 1760 -120 {lab=d8}
N 1760 -120 1760 0 {lab=d8}
N 1760 0 1800 0 {lab=d8}
N 1420 -500 1400 -500 {lab=vbp}
N 1400 -500 1400 -400 {lab=vbp}
N 1460 -530 1460 -600 {lab=vdd}
N 1460 -500 1560 -500 {lab=vdd}
N 1560 -500 1560 -600 {lab=vdd}
N 1460 -470 1460 -300 {lab=pull_up_n}
N 1460 -30 1460 -300 {lab=pull_up_n}
N 1460 30 1460 100 {lab=vss}
N 1460 0 1560 0 {lab=vss}
N 1560 0 1560 100 {lab=vss}
N 1800 -500 1780 -500 {lab=vbp}
N 1780 -500 1780 -400 {lab=vbp}
N 1840 -530 1840 -600 {lab=vdd}
N 1840 -500 1940 -500 {lab=vdd}
N 1940 -500 1940 -600 {lab=vdd}
N 1840 -470 1840 -200 {lab=pull_down}
N 1840 -30 1840 -200 {lab=pull_down}
N 1840 30 1840 100 {lab=vss}
N 1840 0 1940 0 {lab=vss}
N 1940 0 1940 100 {lab=vss}
N 2120 -500 2100 -500 {lab=pull_up_n}
N 2100 -500 2100 -300 {lab=pull_up_n}
N 2160 -470 2160 -300 {lab=pull_up_n}
N 2160 -530 2160 -600 {lab=vdd}
N 2160 -500 2260 -500 {lab=vdd}
N 2260 -500 2260 -600 {lab=vdd}
N 2400 -500 2380 -500 {lab=en}
N 2440 -470 2440 -300 {lab=pull_up_n}
N 2440 -530 2440 -600 {lab=vdd}
N 2440 -500 2540 -500 {lab=vdd}
N 2540 -500 2540 -600 {lab=vdd}
N 1460 -300 2100 -300 {lab=pull_up_n}
N 2100 -300 2160 -300 {lab=pull_up_n}
N 2160 -300 2440 -300 {lab=pull_up_n}
N 2440 -300 2720 -300 {lab=pull_up_n}
N 2200 0 2180 0 {lab=en_n}
N 2240 -30 2240 -200 {lab=pull_down}
N 2240 30 2240 100 {lab=vss}
N 2240 0 2340 0 {lab=vss}
N 2340 0 2340 100 {lab=vss}
N 2480 0 2460 0 {lab=pull_down}
N 2460 0 2460 -200 {lab=pull_down}
N 2520 -30 2520 -200 {lab=pull_down}
N 2520 30 2520 100 {lab=vss}
N 2520 0 2620 0 {lab=vss}
N 2620 0 2620 100 {lab=vss}
N 1840 -200 2240 -200 {lab=pull_down}
N 2240 -200 2460 -200 {lab=pull_down}
N 2460 -200 2520 -200 {lab=pull_down}
N 2520 -200 2720 -200 {lab=pull_down}
C {lab_pin.sym} 290 -200 0 1 {name=l1 lab=en}
C {lab_pin.sym} 760 -320 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 520 -80 0 0 {name=l3 lab=d7}
C {lab_pin.sym} 1000 -80 0 1 {name=l4 lab=d8}
C {lab_pin.sym} 2380 -500 0 0 {name=l5 lab=en}
C {lab_pin.sym} 2180 0 0 0 {name=l6 lab=en_n}
C {lab_pin.sym} 620 -250 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 900 -250 0 0 {name=l8 lab=vdd}
