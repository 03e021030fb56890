v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier: two-stage Miller, PMOS input} -160 -340 0 0 0.5 0.5 {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -120 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -120 -210 0 0 {name=p4 lab=fb}
C {opin.sym} -120 -180 0 0 {name=p5 lab=out}
C {ipin.sym} -120 -150 0 0 {name=p6 lab=vbp}
C {ipin.sym} -120 -120 0 0 {name=p7 lab=en_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=MTAIL
W=104
L=8
nf=26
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
T {26 units, 24 uA: 4.6 V/us into Cc} 240 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -240 0 0 {name=M1
W=52
L=11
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
C {lab_pin.sym} 640 -270 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 640 -210 0 1 {name=l6 lab=d1}
C {lab_pin.sym} 600 -240 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 640 -240 0 1 {name=l8 lab=tail}
T {572 um2 a side, 3 sigma near 2 mV; W/L 4.7 keeps tail headroom; well on tail} 660 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -240 0 0 {name=M2
W=52
L=11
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
C {lab_pin.sym} 1060 -270 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1060 -210 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 1020 -240 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 1060 -240 0 1 {name=l12 lab=tail}
T {pair, inp side} 1080 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -240 0 0 {name=M3
W=24
L=16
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
C {lab_pin.sym} 1480 -270 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 1480 -210 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1440 -240 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 1480 -240 0 1 {name=l16 lab=vss}
T {384 um2 at W/L 1.5: gm under the pair's, so its mismatch adds little} 1500 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -40 0 0 {name=M4
W=24
L=16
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
C {lab_pin.sym} 220 -70 0 1 {name=l17 lab=gate}
C {lab_pin.sym} 220 -10 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 180 -40 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 220 -40 0 1 {name=l20 lab=vss}
T {mirror load} 240 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -40 0 0 {name=M5
W=200
L=1
nf=20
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
C {lab_pin.sym} 640 -70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 640 -10 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 600 -40 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 640 -40 0 1 {name=l24 lab=vss}
T {gm2 near 2 mS puts the output pole near 3 MHz} 660 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -40 0 0 {name=M6
W=660
L=8
nf=165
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
C {lab_pin.sym} 1060 -10 0 1 {name=l26 lab=out}
C {lab_pin.sym} 1020 -40 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 1060 -40 0 1 {name=l28 lab=vdd}
T {165 units, 150 uA class-A pull-up} 1080 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1460 -40 0 0 {name=RZ
L=28
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 -70 0 1 {name=l29 lab=gate}
C {lab_pin.sym} 1460 -10 0 1 {name=l30 lab=zero}
C {lab_pin.sym} 1440 -40 0 0 {name=l31 lab=vss}
T {6.7 kOhm: zero near 5 MHz offsets the full load's output pole; 1.41 um wide, since a 0.35 um head alone is 717 Ohm} 1500 0 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 160 0 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 1 {name=l32 lab=zero}
C {lab_pin.sym} 200 190 0 1 {name=l33 lab=out}
T {Cc of four 1.3 pF units} 240 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 160 0 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l34 lab=zero}
C {lab_pin.sym} 620 190 0 1 {name=l35 lab=out}
T {Cc unit} 660 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 160 0 0 {name=CC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 1 {name=l36 lab=zero}
C {lab_pin.sym} 1040 190 0 1 {name=l37 lab=out}
T {Cc unit} 1080 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 160 0 0 {name=CC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l38 lab=zero}
C {lab_pin.sym} 1460 190 0 1 {name=l39 lab=out}
T {Cc unit} 1500 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=MOFF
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
C {lab_pin.sym} 220 330 0 1 {name=l40 lab=gate}
C {lab_pin.sym} 220 390 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l42 lab=en_n}
C {lab_pin.sym} 220 360 0 1 {name=l43 lab=vss}
T {holds the second stage off when disabled} 240 400 0 0 0.22 0.22 {}
