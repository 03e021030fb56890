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
