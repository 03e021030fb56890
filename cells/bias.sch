v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 10 uA reference, PMOS mirror and enable} -160 -340 0 0 0.5 0.5 {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -240 0 0 {name=p3 lab=ibias}
C {ipin.sym} -120 -210 0 0 {name=p4 lab=en}
C {opin.sym} -120 -180 0 0 {name=p5 lab=vbp}
C {opin.sym} -120 -150 0 0 {name=p6 lab=vbn}
C {opin.sym} -120 -120 0 0 {name=p7 lab=en_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -240 0 0 {name=MREF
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
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 -240 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=vss}
T {reference, L = 8 like every mirror of it} 240 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -240 0 0 {name=MCLOSE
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
C {lab_pin.sym} 640 -270 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 640 -210 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 600 -240 0 0 {name=l7 lab=en}
C {lab_pin.sym} 640 -240 0 1 {name=l8 lab=vss}
T {closes the reference diode when enabled} 660 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -240 0 0 {name=MOFFN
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
C {lab_pin.sym} 1060 -270 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 1060 -210 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1020 -240 0 0 {name=l11 lab=en_n}
C {lab_pin.sym} 1060 -240 0 1 {name=l12 lab=vss}
T {holds vbn at vss when disabled} 1080 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -240 0 0 {name=MOFFI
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
C {lab_pin.sym} 1480 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1480 -210 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 1440 -240 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1480 -240 0 1 {name=l16 lab=vdd}
T {returns the reference to vdd when disabled, so it stops drawing} 1500 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -40 0 0 {name=MSINK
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
C {lab_pin.sym} 220 -70 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 220 -10 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 180 -40 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 220 -40 0 1 {name=l20 lab=vss}
T {1:1 with MREF, 10 uA into MPREF} 240 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -40 0 0 {name=MPREF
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
C {lab_pin.sym} 640 -70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 -10 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 600 -40 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 640 -40 0 1 {name=l24 lab=vdd}
T {11 units of 4/8: 0.91 uA a unit} 660 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -40 0 0 {name=MPOFF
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
C {lab_pin.sym} 1060 -70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1060 -10 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 1020 -40 0 0 {name=l27 lab=en}
C {lab_pin.sym} 1060 -40 0 1 {name=l28 lab=vdd}
T {holds vbp at vdd when disabled} 1080 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -40 0 0 {name=MDECAP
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
C {lab_pin.sym} 1480 -70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 -10 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1440 -40 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1480 -40 0 1 {name=l32 lab=vdd}
T {200 um2 of gate keeps output kicks off vbp} 1500 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=MINVP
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
C {lab_pin.sym} 220 130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 190 0 1 {name=l34 lab=en_n}
C {lab_pin.sym} 180 160 0 0 {name=l35 lab=en}
C {lab_pin.sym} 220 160 0 1 {name=l36 lab=vdd}
T {enable inverter} 240 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 160 0 0 {name=MINVN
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
C {lab_pin.sym} 640 130 0 1 {name=l37 lab=en_n}
C {lab_pin.sym} 640 190 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 600 160 0 0 {name=l39 lab=en}
C {lab_pin.sym} 640 160 0 1 {name=l40 lab=vss}
T {enable inverter} 660 200 0 0 0.22 0.22 {}
