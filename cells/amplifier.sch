v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier: two-stage Miller, PMOS input} -560 -600 0 0 0.5 0.5 {}
C {iopin.sym} -560 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 -240 0 0 {name=p4 lab=fb}
C {opin.sym} 1600 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -560 -400 0 0 {name=p6 lab=vbp}
C {ipin.sym} -560 -80 0 0 {name=p7 lab=en_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -400 0 0 {name=MTAIL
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
T {26 units, 24 uA: 4.6 V/us into Cc} 220 -365 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -240 0 0 {name=M1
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
T {572 um2 a side, 3 sigma near 2 mV; W/L 4.7 keeps tail headroom; well on tail} -520 -230 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -240 0 1 {name=M2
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
T {pair, inp side} 370 -225 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 80 0 1 {name=M3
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
T {384 um2 at W/L 1.5: gm under the pair's, so its mismatch adds little} -380 130 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 80 0 0 {name=M4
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
T {mirror load} 340 130 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -40 0 0 {name=M5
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
T {gm2 near 2 mS puts the output pole near 3 MHz} 1320 -5 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -400 0 0 {name=M6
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
T {165 units, 150 uA class-A pull-up} 1320 -365 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 -130 2 0 {name=RZ
L=28
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {6.7 kOhm: zero near 5 MHz offsets the full load's output pole; 1.41 um wide, since a 0.35 um head alone is 717 Ohm} 520 -105 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -250 0 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc of four 1.3 pF units} 615 -190 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -250 0 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 775 -190 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -250 0 0 {name=CC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 935 -190 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -250 0 0 {name=CC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 1095 -190 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 40 0 0 {name=MOFF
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
T {holds the second stage off when disabled} 920 85 0 0 0.22 0.22 {}
N -560 -480 200 -480 {lab=vdd}
N 200 -480 1300 -480 {lab=vdd}
N -560 240 80 240 {lab=vss}
N 80 240 320 240 {lab=vss}
N 320 240 900 240 {lab=vss}
N 900 240 1300 240 {lab=vss}
N 200 -400 200 -430 {lab=vdd}
N 200 -430 200 -480 {lab=vdd}
N -560 -400 160 -400 {lab=vbp}
N 200 -370 200 -320 {lab=tail}
N 80 -240 80 -270 {lab=tail}
N 80 -270 80 -320 {lab=tail}
N 80 -320 200 -320 {lab=tail}
N 200 -320 320 -320 {lab=tail}
N 320 -320 320 -270 {lab=tail}
N 320 -270 320 -240 {lab=tail}
C {lab_pin.sym} 200 -320 0 1 {name=l1 sig_type=std_logic lab=tail}
N -560 -240 40 -240 {lab=fb}
N 360 -240 400 -240 {lab=inp}
C {lab_pin.sym} 400 -240 0 1 {name=l2 sig_type=std_logic lab=inp}
N 80 -210 80 0 {lab=d1}
N 80 0 80 50 {lab=d1}
N 80 0 200 0 {lab=d1}
N 200 0 200 80 {lab=d1}
N 120 80 200 80 {lab=d1}
N 200 80 280 80 {lab=d1}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=d1}
N 80 80 80 110 {lab=vss}
N 80 110 80 240 {lab=vss}
N 320 80 320 110 {lab=vss}
N 320 110 320 240 {lab=vss}
N 320 -210 320 -40 {lab=gate}
N 320 -40 320 50 {lab=gate}
N 320 -40 400 -40 {lab=gate}
N 400 -40 480 -40 {lab=gate}
N 480 -40 900 -40 {lab=gate}
N 900 -40 1260 -40 {lab=gate}
C {lab_pin.sym} 400 -40 0 1 {name=l4 sig_type=std_logic lab=gate}
N 480 -40 480 -100 {lab=gate}
N 500 -130 540 -130 {lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l5 sig_type=std_logic lab=vss}
N 480 -160 480 -300 {lab=zero}
N 480 -300 600 -300 {lab=zero}
N 600 -300 760 -300 {lab=zero}
N 760 -300 920 -300 {lab=zero}
N 920 -300 1080 -300 {lab=zero}
C {lab_pin.sym} 480 -300 0 0 {name=l6 sig_type=std_logic lab=zero}
N 600 -300 600 -280 {lab=zero}
N 760 -300 760 -280 {lab=zero}
N 920 -300 920 -280 {lab=zero}
N 1080 -300 1080 -280 {lab=zero}
N 600 -220 600 -200 {lab=out}
N 760 -220 760 -200 {lab=out}
N 920 -220 920 -200 {lab=out}
N 1080 -220 1080 -200 {lab=out}
N 600 -200 760 -200 {lab=out}
N 760 -200 920 -200 {lab=out}
N 920 -200 1080 -200 {lab=out}
N 1080 -200 1300 -200 {lab=out}
N 1300 -400 1300 -430 {lab=vdd}
N 1300 -430 1300 -480 {lab=vdd}
N 1220 -400 1260 -400 {lab=vbp}
C {lab_pin.sym} 1220 -400 0 0 {name=l7 sig_type=std_logic lab=vbp}
N 1300 -370 1300 -200 {lab=out}
N 1300 -200 1300 -120 {lab=out}
N 1300 -120 1300 -70 {lab=out}
N 1300 -120 1600 -120 {lab=out}
N 1300 -40 1300 -10 {lab=vss}
N 1300 -10 1300 240 {lab=vss}
N 900 -40 900 10 {lab=gate}
N 900 40 900 70 {lab=vss}
N 900 70 900 240 {lab=vss}
N 820 40 860 40 {lab=en_n}
C {lab_pin.sym} 820 40 0 0 {name=l8 sig_type=std_logic lab=en_n}
