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
N -20 320 -40 320 {lab=VBPI}
N 20 290 20 280 {lab=VDD}
N 20 320 100 320 {lab=VDD}
N 100 320 100 280 {lab=VDD}
N 100 280 20 280 {lab=VDD}
N 20 280 20 250 {lab=VDD}
N -20 480 -40 480 {lab=INP}
N 20 450 20 440 {lab=RBUFP}
N 20 480 100 480 {lab=RBUFP}
N 100 480 100 440 {lab=RBUFP}
N 100 440 20 440 {lab=RBUFP}
N 20 350 20 440 {lab=RBUFP}
N 20 400 160 400 {lab=RBUFP}
N 20 510 20 550 {lab=VSS}
N 820 320 840 320 {lab=VBPI}
N 780 290 780 280 {lab=VDD}
N 780 320 700 320 {lab=VDD}
N 700 320 700 280 {lab=VDD}
N 700 280 780 280 {lab=VDD}
N 780 280 780 250 {lab=VDD}
N 820 480 840 480 {lab=INN}
N 780 450 780 440 {lab=RBUFN}
N 780 480 700 480 {lab=RBUFN}
N 700 480 700 440 {lab=RBUFN}
N 700 440 780 440 {lab=RBUFN}
N 780 350 780 440 {lab=RBUFN}
N 780 400 640 400 {lab=RBUFN}
N 780 510 780 550 {lab=VSS}
C {devices/iopin.sym} -420 -150 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -110 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -420 -70 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -420 -30 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -420 10 0 0 {name=p5 lab=BUFP}
C {devices/opin.sym} -420 50 0 0 {name=p6 lab=BUFN}
C {devices/opin.sym} -420 90 0 0 {name=p8 lab=RBUFP}
C {devices/opin.sym} -420 130 0 0 {name=p9 lab=RBUFN}
C {devices/ipin.sym} -420 170 0 0 {name=p7 lab=VBPI}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MLSP
L=2
W=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 320 0 0 {name=l11 sig_type=std_logic lab=VBPI}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MLFP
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
C {devices/lab_pin.sym} -40 480 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 160 400 0 1 {name=l14 sig_type=std_logic lab=RBUFP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 1 {name=MLSN
L=2
W=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 320 0 1 {name=l16 sig_type=std_logic lab=VBPI}
C {devices/lab_pin.sym} 780 250 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 1 {name=MLFN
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
C {devices/lab_pin.sym} 840 480 0 1 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 640 400 0 0 {name=l19 sig_type=std_logic lab=RBUFN}
C {devices/lab_pin.sym} 780 550 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {P half} -60 -260 0 0 0.4 0.4 {}
T {N half} 860 -260 0 1 0.4 0.4 {}
T {40 units of the VBPI diode (5 units),
10 uA in scan and 4 uA in low power,
covers I_S + the follower} 240 -125 0 0 0.2 0.2 {layer=8}
T {lvt, body on source, moderate inversion.
BUF sits about 0.6 V above the input
at tt, so H clears the tail stack at ff_hot} 240 45 0 0 0.2 0.2 {layer=8}
T {L's follower, P half} -60 210 0 0 0.4 0.4 {}
T {L's follower, N half} 860 210 0 1 0.4 0.4 {}
T {16 units of the VBPI diode, 4 uA in scan
and 1.6 uA in low power. It feeds R_L, so
I_L stays off BUF in track} 240 275 0 0 0.2 0.2 {layer=8}
T {a copy of MFP on the same input, body on
source. Its 3.2 uA in scan is near MFP's
4.4 uA in hold, where L must track G} 240 445 0 0 0.2 0.2 {layer=8}
