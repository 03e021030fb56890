v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 10 uA reference, PMOS mirror and enable} 0 -720 0 0 0.5 0.5 {}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {ipin.sym} 440 -180 0 0 {name=p3 lab=ibias}
C {ipin.sym} 100 -300 0 0 {name=p4 lab=en}
C {opin.sym} 1800 -250 0 0 {name=p5 lab=vbp}
C {opin.sym} 1800 -90 0 0 {name=p6 lab=vbn}
C {opin.sym} 1800 0 0 0 {name=p7 lab=en_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 1 {name=MREF
W=10
L=8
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
T {reference, L = 8 like every mirror of it} 590 -80 0 1 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 -150 0 1 {name=MCLOSE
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
model=nfet_g5v0d10v5
spiceprefix=X
}
T {closes the reference diode when enabled} 820 -215 0 1 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 0 0 1 {name=MOFFN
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
T {holds vbn at vss when disabled} 1370 -55 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -500 0 0 {name=MOFFI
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
T {returns the reference to vdd when disabled, so it stops drawing} 610 -455 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MSINK
W=10
L=8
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
T {1:1 with MREF, 10 uA into MPREF} 1070 -55 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -500 0 0 {name=MPREF
W=44
L=8
nf=11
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
T {11 units of 4/8: 0.91 uA a unit} 1070 -455 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -500 0 0 {name=MPOFF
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
T {holds vbp at vdd when disabled} 1310 -455 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 -500 0 0 {name=MDECAP
W=20
L=10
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
T {200 um2 of gate keeps output kicks off vbp} 1550 -425 0 0 0.22 0.22 {}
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
T {enable inverter} 250 -455 0 0 0.22 0.22 {}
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
T {enable inverter} 250 -55 0 0 0.22 0.22 {}
N 0 -600 240 -600 {lab=vdd}
N 240 -600 340 -600 {lab=vdd}
N 340 -600 600 -600 {lab=vdd}
N 600 -600 700 -600 {lab=vdd}
N 700 -600 1060 -600 {lab=vdd}
N 1060 -600 1160 -600 {lab=vdd}
N 1160 -600 1300 -600 {lab=vdd}
N 1300 -600 1400 -600 {lab=vdd}
N 1400 -600 1540 -600 {lab=vdd}
N 1540 -600 1640 -600 {lab=vdd}
N 0 100 240 100 {lab=vss}
N 240 100 340 100 {lab=vss}
N 340 100 500 100 {lab=vss}
N 500 100 600 100 {lab=vss}
N 600 100 730 100 {lab=vss}
N 730 100 1060 100 {lab=vss}
N 1060 100 1160 100 {lab=vss}
N 1160 100 1260 100 {lab=vss}
N 1260 100 1360 100 {lab=vss}
N 240 -530 240 -600 {lab=vdd}
N 240 -500 340 -500 {lab=vdd}
N 340 -500 340 -600 {lab=vdd}
N 240 30 240 100 {lab=vss}
N 240 0 340 0 {lab=vss}
N 340 0 340 100 {lab=vss}
N 100 -300 180 -300 {lab=en}
N 200 -500 180 -500 {lab=en}
N 180 -500 180 -300 {lab=en}
N 180 -300 180 0 {lab=en}
N 180 0 200 0 {lab=en}
N 240 -470 240 -100 {lab=en_n}
N 240 -30 240 -100 {lab=en_n}
N 240 -100 290 -100 {lab=en_n}
N 180 -300 540 -300 {lab=en}
N 540 -300 890 -300 {lab=en}
N 890 -300 1240 -300 {lab=en}
N 560 -500 540 -500 {lab=en}
N 540 -500 540 -300 {lab=en}
N 600 -530 600 -600 {lab=vdd}
N 600 -500 700 -500 {lab=vdd}
N 700 -500 700 -600 {lab=vdd}
N 600 -470 600 -180 {lab=ibias}
N 600 -30 600 -180 {lab=ibias}
N 440 -180 600 -180 {lab=ibias}
N 600 -180 830 -180 {lab=ibias}
N 600 30 600 100 {lab=vss}
N 600 0 500 0 {lab=vss}
N 500 0 500 100 {lab=vss}
N 890 -300 890 -150 {lab=en}
N 890 -150 870 -150 {lab=en}
N 830 -150 730 -150 {lab=vss}
N 730 -150 730 100 {lab=vss}
N 830 -120 830 -90 {lab=vbn}
N 830 -90 830 0 {lab=vbn}
N 640 0 830 0 {lab=vbn}
N 830 0 1020 0 {lab=vbn}
N 830 -90 1360 -90 {lab=vbn}
N 1360 -90 1800 -90 {lab=vbn}
N 1020 -500 1000 -500 {lab=vbp}
N 1000 -500 1000 -400 {lab=vbp}
N 1000 -400 1060 -400 {lab=vbp}
N 1060 -470 1060 -400 {lab=vbp}
N 1060 -400 1060 -250 {lab=vbp}
N 1060 -250 1060 -30 {lab=vbp}
N 1060 -530 1060 -600 {lab=vdd}
N 1060 -500 1160 -500 {lab=vdd}
N 1160 -500 1160 -600 {lab=vdd}
N 1060 30 1060 100 {lab=vss}
N 1060 0 1160 0 {lab=vss}
N 1160 0 1160 100 {lab=vss}
N 1260 -500 1240 -500 {lab=en}
N 1240 -500 1240 -300 {lab=en}
N 1300 -530 1300 -600 {lab=vdd}
N 1300 -500 1400 -500 {lab=vdd}
N 1400 -500 1400 -600 {lab=vdd}
N 1300 -470 1300 -250 {lab=vbp}
N 1060 -250 1300 -250 {lab=vbp}
N 1300 -250 1480 -250 {lab=vbp}
N 1480 -250 1800 -250 {lab=vbp}
N 1360 -30 1360 -90 {lab=vbn}
N 1360 30 1360 100 {lab=vss}
N 1360 0 1260 0 {lab=vss}
N 1260 0 1260 100 {lab=vss}
N 1400 0 1800 0 {lab=en_n}
N 1500 -500 1480 -500 {lab=vbp}
N 1480 -500 1480 -250 {lab=vbp}
N 1540 -530 1540 -600 {lab=vdd}
N 1540 -500 1640 -500 {lab=vdd}
N 1640 -500 1640 -600 {lab=vdd}
N 1540 -470 1540 -440 {lab=vdd}
N 1540 -440 1640 -440 {lab=vdd}
N 1640 -440 1640 -500 {lab=vdd}
C {lab_pin.sym} 290 -100 0 1 {name=l1 lab=en_n}
