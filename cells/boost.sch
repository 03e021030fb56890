v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boost: push-pull pair} -160 -340 0 0 0.5 0.5 {}
C {iopin.sym} -120 -300 0 0 {name=p1 lab=vdd_boost}
C {iopin.sym} -120 -270 0 0 {name=p2 lab=vss_boost}
C {iopin.sym} -120 -240 0 0 {name=p3 lab=vss}
C {ipin.sym} -120 -210 0 0 {name=p4 lab=pull_up_n}
C {ipin.sym} -120 -180 0 0 {name=p5 lab=pull_down}
C {iopin.sym} -120 -150 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=MUP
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
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=vdd_boost}
C {lab_pin.sym} 220 -210 0 1 {name=l2 lab=out}
C {lab_pin.sym} 180 -240 0 0 {name=l3 lab=pull_up_n}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=vdd_boost}
T {K = 50 on MDP: near 0.5 mA at full swing, CL times the Miller slew} 240 -200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -240 0 0 {name=MDOWN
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
C {lab_pin.sym} 640 -270 0 1 {name=l5 lab=out}
C {lab_pin.sym} 640 -210 0 1 {name=l6 lab=vss_boost}
C {lab_pin.sym} 600 -240 0 0 {name=l7 lab=pull_down}
C {lab_pin.sym} 640 -240 0 1 {name=l8 lab=vss}
T {K = 50 on MDN; body on vss, the substrate's net} 660 -200 0 0 0.22 0.22 {}
