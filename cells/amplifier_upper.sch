v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier_upper: two-stage Miller, NMOS input} -560 -600 0 0 0.5 0.5 {}
C {iopin.sym} -560 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 0 0 0 {name=p4 lab=fb}
C {opin.sym} 1600 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -560 160 0 0 {name=p6 lab=vbn}
C {ipin.sym} -560 -160 0 0 {name=p7 lab=en}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 160 0 0 {name=MTAIL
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
T {23/8: 2.3 times the 10/8 reference, about 24 uA, 3.7 to 5.6 V/us into Cc; 0.3 V above saturation at the lowest tap, ss_cold} 290 150 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 0 0 0 {name=M1
W=36
L=20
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
T {720 um2 a side, 0.43 mV sigma; W/L 1.8: gm near 67 uS for a 1.8 MHz crossing with Cc; body on vss} -520 15 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 0 0 1 {name=M2
W=36
L=20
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
T {pair, inp side} 370 15 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -320 0 1 {name=M3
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
T {720 um2 at L = 12: 0.6 mV sigma at the input; |Vgs| near 1.4 V keeps the pair saturated at the top tap and the systematic error under 2 mV} -520 -440 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -320 0 0 {name=M4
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
T {mirror load} 340 -380 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -200 0 0 {name=M5
W=400
L=0.5
nf=40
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
T {400/0.5: gm2 near 2.4 mS with 0.25 pF of gate; at L = 1 the gate's pole behind Rz cost 5 degrees at ff_hot} 1320 -260 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 160 0 0 {name=M6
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
T {14 units of the 10/8 reference, 150 uA class-A sink} 1390 150 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 -110 0 1 {name=RZ
L=45
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {10.6 kOhm: zero near 3 MHz returns the phase of the PMOS mirror's pole; 1.41 um wide, since a 0.35 um head alone is 717 Ohm} 520 -160 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 10 2 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc of four 1.3 pF units} 615 75 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 10 2 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 775 75 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 10 2 0 {name=CC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 935 75 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 10 2 0 {name=CC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {Cc unit} 1095 75 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -280 0 0 {name=MOFF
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
T {holds the second stage off, gate at vdd, while en is low} 920 -345 0 0 0.22 0.22 {}
N -560 -480 80 -480 {lab=vdd}
N 80 -480 320 -480 {lab=vdd}
N 320 -480 900 -480 {lab=vdd}
N 900 -480 1300 -480 {lab=vdd}
N -560 240 200 240 {lab=vss}
N 200 240 1300 240 {lab=vss}
N 200 160 200 190 {lab=vss}
N 200 190 200 240 {lab=vss}
N -560 160 160 160 {lab=vbn}
N 200 130 200 80 {lab=tail}
N 80 30 80 80 {lab=tail}
N 80 80 200 80 {lab=tail}
N 200 80 320 80 {lab=tail}
N 320 30 320 80 {lab=tail}
C {lab_pin.sym} 200 80 0 1 {name=l1 sig_type=std_logic lab=tail}
N 80 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l9 sig_type=std_logic lab=vss}
N 240 0 320 0 {lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=vss}
N -560 0 40 0 {lab=fb}
N 360 0 400 0 {lab=inp}
C {lab_pin.sym} 400 0 0 1 {name=l2 sig_type=std_logic lab=inp}
N 80 -30 80 -240 {lab=d1}
N 80 -240 80 -290 {lab=d1}
N 80 -240 200 -240 {lab=d1}
N 200 -240 200 -320 {lab=d1}
N 120 -320 200 -320 {lab=d1}
N 200 -320 280 -320 {lab=d1}
C {lab_pin.sym} 80 -240 0 0 {name=l3 sig_type=std_logic lab=d1}
N 80 -320 80 -350 {lab=vdd}
N 80 -350 80 -480 {lab=vdd}
N 320 -320 320 -350 {lab=vdd}
N 320 -350 320 -480 {lab=vdd}
N 320 -30 320 -200 {lab=gate}
N 320 -200 320 -290 {lab=gate}
N 320 -200 400 -200 {lab=gate}
N 400 -200 480 -200 {lab=gate}
N 480 -200 900 -200 {lab=gate}
N 900 -200 1260 -200 {lab=gate}
C {lab_pin.sym} 400 -200 0 1 {name=l4 sig_type=std_logic lab=gate}
N 480 -200 480 -140 {lab=gate}
N 500 -110 540 -110 {lab=vss}
C {lab_pin.sym} 540 -110 0 1 {name=l5 sig_type=std_logic lab=vss}
N 480 -80 480 60 {lab=zero}
C {lab_pin.sym} 480 60 0 0 {name=l6 sig_type=std_logic lab=zero}
N 480 60 600 60 {lab=zero}
N 600 60 600 40 {lab=zero}
N 600 -20 600 -40 {lab=out}
N 600 60 760 60 {lab=zero}
N 760 60 760 40 {lab=zero}
N 760 -20 760 -40 {lab=out}
N 760 60 920 60 {lab=zero}
N 920 60 920 40 {lab=zero}
N 920 -20 920 -40 {lab=out}
N 920 60 1080 60 {lab=zero}
N 1080 60 1080 40 {lab=zero}
N 1080 -20 1080 -40 {lab=out}
N 600 -40 760 -40 {lab=out}
N 760 -40 920 -40 {lab=out}
N 920 -40 1080 -40 {lab=out}
N 1080 -40 1300 -40 {lab=out}
N 1300 -200 1300 -230 {lab=vdd}
N 1300 -230 1300 -480 {lab=vdd}
N 1300 130 1300 -40 {lab=out}
N 1300 -40 1300 -120 {lab=out}
N 1300 -120 1300 -170 {lab=out}
N 1300 -120 1600 -120 {lab=out}
N 1300 160 1300 190 {lab=vss}
N 1300 190 1300 240 {lab=vss}
N 1220 160 1260 160 {lab=vbn}
C {lab_pin.sym} 1220 160 0 0 {name=l7 sig_type=std_logic lab=vbn}
N 900 -200 900 -250 {lab=gate}
N 900 -280 900 -310 {lab=vdd}
N 900 -310 900 -480 {lab=vdd}
N 820 -280 860 -280 {lab=en}
C {lab_pin.sym} 820 -280 0 0 {name=l8 sig_type=std_logic lab=en}
