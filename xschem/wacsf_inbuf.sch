v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -80 -40 -80 {lab=VBPI}
N 20 -110 20 -120 {lab=VDD}
N 20 -80 100 -80 {lab=VDD}
N 100 -80 100 -120 {lab=VDD}
N 100 -120 20 -120 {lab=VDD}
N 20 -120 20 -150 {lab=VDD}
N -20 80 -40 80 {lab=INP}
N 20 50 20 40 {lab=BUFP}
N 20 80 100 80 {lab=BUFP}
N 100 80 100 40 {lab=BUFP}
N 100 40 20 40 {lab=BUFP}
N 20 -50 20 40 {lab=BUFP}
N 20 0 160 0 {lab=BUFP}
N 20 110 20 150 {lab=VSS}
N 820 -80 840 -80 {lab=VBPI}
N 780 -110 780 -120 {lab=VDD}
N 780 -80 700 -80 {lab=VDD}
N 700 -80 700 -120 {lab=VDD}
N 700 -120 780 -120 {lab=VDD}
N 780 -120 780 -150 {lab=VDD}
N 820 80 840 80 {lab=INN}
N 780 50 780 40 {lab=BUFN}
N 780 80 700 80 {lab=BUFN}
N 700 80 700 40 {lab=BUFN}
N 700 40 780 40 {lab=BUFN}
N 780 -50 780 40 {lab=BUFN}
N 780 0 640 0 {lab=BUFN}
N 780 110 780 150 {lab=VSS}
C {devices/iopin.sym} -420 -150 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -110 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -420 -70 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -420 -30 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -420 10 0 0 {name=p5 lab=BUFP}
C {devices/opin.sym} -420 50 0 0 {name=p6 lab=BUFN}
C {devices/ipin.sym} -420 90 0 0 {name=p7 lab=VBPI}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MSP
L=2
W=2
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l1 sig_type=std_logic lab=VBPI}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MFP
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 80 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=BUFP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 1 {name=MSN
L=2
W=2
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l6 sig_type=std_logic lab=VBPI}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 80 0 1 {name=MFN
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 80 0 1 {name=l8 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 sig_type=std_logic lab=BUFN}
C {devices/lab_pin.sym} 780 150 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {P half} -60 -260 0 0 0.4 0.4 {}
T {N half} 860 -260 0 1 0.4 0.4 {}
T {40 units of the VBPI diode (5 units),
10 uA in scan and 4 uA in low power,
covers I_S + I_L + the follower} 240 -125 0 0 0.2 0.2 {layer=8}
T {lvt, body on source, moderate inversion.
BUF sits about 0.6 V above the input
at tt, so H clears the tail stack at ff_hot} 240 45 0 0 0.2 0.2 {layer=8}
