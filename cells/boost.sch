v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boost: push-pull pair} -320 -340 0 0 0.5 0.5 {}
C {iopin.sym} -320 -240 0 1 {name=p1 lab=vdd_boost}
C {iopin.sym} -320 200 0 1 {name=p2 lab=vss_boost}
C {iopin.sym} -320 260 0 1 {name=p3 lab=vss}
C {ipin.sym} -320 -160 0 0 {name=p4 lab=pull_up_n}
C {ipin.sym} -320 80 0 0 {name=p5 lab=pull_down}
C {iopin.sym} 520 -40 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -160 0 0 {name=MUP
W=250
L=1
nf=50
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
T {K = 50 on MDP: near 0.5 mA at full swing, CL times the Miller slew} -290 -145 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 80 0 0 {name=MDOWN
W=150
L=1
nf=50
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
T {K = 50 on MDN; body on vss, the substrate's net} -290 95 0 0 0.22 0.22 {}
N -320 -240 200 -240 {lab=vdd_boost}
N -320 200 200 200 {lab=vss_boost}
N -320 260 320 260 {lab=vss}
N 200 -160 200 -190 {lab=vdd_boost}
N 200 -190 200 -240 {lab=vdd_boost}
N -320 -160 160 -160 {lab=pull_up_n}
N 200 -130 200 -40 {lab=out}
N 200 -40 200 50 {lab=out}
N 200 -40 520 -40 {lab=out}
N -320 80 160 80 {lab=pull_down}
N 200 110 200 200 {lab=vss_boost}
N 200 80 320 80 {lab=vss}
N 320 80 320 260 {lab=vss}
C {iopin.sym} -320 -300 0 1 {name=p7 lab=vdd}
C {ipin.sym} -320 -100 0 0 {name=p8 lab=vbn}
C {ipin.sym} -320 140 0 0 {name=p9 lab=vbp}
N -320 -300 -260 -300 {lab=vdd}
C {lab_pin.sym} -260 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -320 -100 -260 -100 {lab=vbn}
C {lab_pin.sym} -260 -100 0 1 {name=l2 sig_type=std_logic lab=vbn}
N -320 140 -260 140 {lab=vbp}
C {lab_pin.sym} -260 140 0 1 {name=l3 sig_type=std_logic lab=vbp}
T {pull-up clamp: holds pull_up_n short of conduction at rest, referred to vdd, and lets go once the comparator pulls} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -460 0 0 {name=MREFUP1
W=80
L=1
nf=8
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
N 680 -460 660 -460 {lab=ref_up_mid}
N 660 -460 660 -430 {lab=ref_up_mid}
N 660 -430 720 -430 {lab=ref_up_mid}
N 720 -490 720 -520 {lab=vdd}
C {lab_pin.sym} 720 -520 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 720 -430 720 -400 {lab=ref_up_mid}
C {lab_pin.sym} 720 -400 0 1 {name=l5 sig_type=std_logic lab=ref_up_mid}
N 720 -460 760 -460 {lab=vdd}
C {lab_pin.sym} 760 -460 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {reference, one Vsg below vdd; wide, in weak inversion} 780 -450 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -320 0 0 {name=MREFUP2
W=80
L=1
nf=8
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
N 680 -320 660 -320 {lab=ref_up}
N 660 -320 660 -290 {lab=ref_up}
N 660 -290 720 -290 {lab=ref_up}
N 720 -350 720 -380 {lab=ref_up_mid}
C {lab_pin.sym} 720 -380 0 1 {name=l7 sig_type=std_logic lab=ref_up_mid}
N 720 -290 720 -260 {lab=ref_up}
C {lab_pin.sym} 720 -260 0 1 {name=l8 sig_type=std_logic lab=ref_up}
N 720 -320 760 -320 {lab=vdd}
C {lab_pin.sym} 760 -320 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {reference, second Vsg} 780 -310 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -180 0 0 {name=MFEEDUP
W=0.5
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
N 680 -180 640 -180 {lab=vbn}
C {lab_pin.sym} 640 -180 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 720 -210 720 -240 {lab=ref_up}
C {lab_pin.sym} 720 -240 0 1 {name=l11 sig_type=std_logic lab=ref_up}
N 720 -150 720 -120 {lab=vss}
C {lab_pin.sym} 720 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
N 720 -180 760 -180 {lab=vss}
C {lab_pin.sym} 760 -180 0 1 {name=l13 sig_type=std_logic lab=vss}
T {feed: 1/40 of the reference diode, 0.25 uA; off when vbn is low} 780 -170 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -460 0 0 {name=MCLAMPUP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1780 -460 1740 -460 {lab=ref_up}
C {lab_pin.sym} 1740 -460 0 0 {name=l14 sig_type=std_logic lab=ref_up}
N 1820 -490 1820 -520 {lab=pull_up_n}
C {lab_pin.sym} 1820 -520 0 1 {name=l15 sig_type=std_logic lab=pull_up_n}
N 1820 -430 1820 -400 {lab=clamp_up}
C {lab_pin.sym} 1820 -400 0 1 {name=l16 sig_type=std_logic lab=clamp_up}
N 1820 -460 1860 -460 {lab=vdd}
C {lab_pin.sym} 1860 -460 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {follower at 100 times the stack density: pull_up_n near vdd - 0.69 V at tt, 40 nA of boost} 1880 -450 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -320 0 0 {name=MLIMITUP
W=2.5
L=2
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
N 1780 -320 1740 -320 {lab=vbn}
C {lab_pin.sym} 1740 -320 0 0 {name=l18 sig_type=std_logic lab=vbn}
N 1820 -350 1820 -380 {lab=clamp_up}
C {lab_pin.sym} 1820 -380 0 1 {name=l19 sig_type=std_logic lab=clamp_up}
N 1820 -290 1820 -260 {lab=vss}
C {lab_pin.sym} 1820 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1820 -320 1860 -320 {lab=vss}
C {lab_pin.sym} 1860 -320 0 1 {name=l21 sig_type=std_logic lab=vss}
T {limit: 10 uA from vbn, above the largest rest excess; opens the clamp when vbn is low} 1880 -310 0 0 0.22 0.22 {}
T {pull-down clamp: the same, referred to vss} 700 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 340 0 0 {name=MREFDOWN1
W=40
L=1
nf=4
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
N 680 340 660 340 {lab=ref_down_mid}
N 660 340 660 310 {lab=ref_down_mid}
N 660 310 720 310 {lab=ref_down_mid}
N 720 310 720 280 {lab=ref_down_mid}
C {lab_pin.sym} 720 280 0 1 {name=l22 sig_type=std_logic lab=ref_down_mid}
N 720 370 720 400 {lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l23 sig_type=std_logic lab=vss}
N 720 340 760 340 {lab=vss}
C {lab_pin.sym} 760 340 0 1 {name=l24 sig_type=std_logic lab=vss}
T {reference, one Vgs above vss; wide, in weak inversion} 780 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=MREFDOWN2
W=40
L=1
nf=4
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
N 680 200 660 200 {lab=ref_down}
N 660 200 660 170 {lab=ref_down}
N 660 170 720 170 {lab=ref_down}
N 720 170 720 140 {lab=ref_down}
C {lab_pin.sym} 720 140 0 1 {name=l25 sig_type=std_logic lab=ref_down}
N 720 230 720 260 {lab=ref_down_mid}
C {lab_pin.sym} 720 260 0 1 {name=l26 sig_type=std_logic lab=ref_down_mid}
N 720 200 760 200 {lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l27 sig_type=std_logic lab=vss}
T {reference, second Vgs} 780 210 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 60 0 0 {name=MFEEDDOWN
W=2.2
L=16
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
N 680 60 640 60 {lab=vbp}
C {lab_pin.sym} 640 60 0 0 {name=l28 sig_type=std_logic lab=vbp}
N 720 30 720 0 {lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 720 90 720 120 {lab=ref_down}
C {lab_pin.sym} 720 120 0 1 {name=l30 sig_type=std_logic lab=ref_down}
N 720 60 760 60 {lab=vdd}
C {lab_pin.sym} 760 60 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {feed: 1/40 of the vbp diode, 0.25 uA; off when vbp is high} 780 70 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 340 0 0 {name=MCLAMPDOWN
W=1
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
N 1780 340 1740 340 {lab=ref_down}
C {lab_pin.sym} 1740 340 0 0 {name=l32 sig_type=std_logic lab=ref_down}
N 1820 310 1820 280 {lab=clamp_down}
C {lab_pin.sym} 1820 280 0 1 {name=l33 sig_type=std_logic lab=clamp_down}
N 1820 370 1820 400 {lab=pull_down}
C {lab_pin.sym} 1820 400 0 1 {name=l34 sig_type=std_logic lab=pull_down}
N 1820 340 1860 340 {lab=vss}
C {lab_pin.sym} 1860 340 0 1 {name=l35 sig_type=std_logic lab=vss}
T {follower at 200 times the stack density: pull_down near 0.39 V at tt, 15 nA of boost} 1880 350 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 180 0 0 {name=MLIMITDOWN
W=11
L=2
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
N 1780 180 1740 180 {lab=vbp}
C {lab_pin.sym} 1740 180 0 0 {name=l36 sig_type=std_logic lab=vbp}
N 1820 150 1820 120 {lab=vdd}
C {lab_pin.sym} 1820 120 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1820 210 1820 240 {lab=clamp_down}
C {lab_pin.sym} 1820 240 0 1 {name=l38 sig_type=std_logic lab=clamp_down}
N 1820 180 1860 180 {lab=vdd}
C {lab_pin.sym} 1860 180 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {limit: 10 uA from vbp; opens the clamp when vbp is high} 1880 190 0 0 0.22 0.22 {}
