v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -680 40 -700 40 {lab=VDD}
N -640 40 -560 40 {lab=VSS}
N -680 180 -700 180 {lab=VBNL}
N -640 210 -640 220 {lab=VSS}
N -640 180 -560 180 {lab=VSS}
N -560 180 -560 220 {lab=VSS}
N -560 220 -640 220 {lab=VSS}
N -640 220 -640 250 {lab=VSS}
N -640 -70 -640 10 {lab=LP}
N -640 -30 -720 -30 {lab=LP}
N -640 70 -640 150 {lab=TLP}
N 0 -70 0 10 {lab=AP}
N 260 40 240 40 {lab=MODE}
N 300 40 380 40 {lab=VSS}
N 580 40 560 40 {lab=MODEB}
N 620 40 700 40 {lab=VDD}
N 0 -30 300 -30 {lab=AP}
N 300 -30 620 -30 {lab=AP}
N 620 -30 620 10 {lab=AP}
N 300 -30 300 10 {lab=AP}
N 860 40 840 40 {lab=TRK}
N 900 40 980 40 {lab=VSS}
N 1140 40 1120 40 {lab=TRKB}
N 1180 40 1260 40 {lab=VDD}
N -720 -170 -640 -170 {lab=BUFP}
N -640 -170 0 -170 {lab=BUFP}
N 0 -170 900 -170 {lab=BUFP}
N 900 -170 1180 -170 {lab=BUFP}
N 1180 -170 1180 10 {lab=BUFP}
N -640 -130 -640 -150 {lab=RBUFP}
N -640 -150 -720 -150 {lab=RBUFP}
N 0 -170 0 -130 {lab=BUFP}
N 900 -170 900 10 {lab=BUFP}
N 0 70 0 120 {lab=GP}
N 0 120 300 120 {lab=GP}
N 300 120 620 120 {lab=GP}
N 620 120 900 120 {lab=GP}
N 900 120 1180 120 {lab=GP}
N 1180 120 1260 120 {lab=GP}
N 300 70 300 120 {lab=GP}
N 900 70 900 120 {lab=GP}
N 620 70 620 120 {lab=GP}
N 1180 70 1180 120 {lab=GP}
N 3580 40 3600 40 {lab=VDD}
N 3540 40 3460 40 {lab=VSS}
N 3580 180 3600 180 {lab=VBNL}
N 3540 210 3540 220 {lab=VSS}
N 3540 180 3460 180 {lab=VSS}
N 3460 180 3460 220 {lab=VSS}
N 3460 220 3540 220 {lab=VSS}
N 3540 220 3540 250 {lab=VSS}
N 3540 -70 3540 10 {lab=LN}
N 3540 -30 3620 -30 {lab=LN}
N 3540 70 3540 150 {lab=TLN}
N 2900 -70 2900 10 {lab=AN}
N 2640 40 2660 40 {lab=MODE}
N 2600 40 2520 40 {lab=VSS}
N 2320 40 2340 40 {lab=MODEB}
N 2280 40 2200 40 {lab=VDD}
N 2900 -30 2600 -30 {lab=AN}
N 2600 -30 2280 -30 {lab=AN}
N 2280 -30 2280 10 {lab=AN}
N 2600 -30 2600 10 {lab=AN}
N 2040 40 2060 40 {lab=TRK}
N 2000 40 1920 40 {lab=VSS}
N 1760 40 1780 40 {lab=TRKB}
N 1720 40 1640 40 {lab=VDD}
N 3620 -170 3540 -170 {lab=BUFN}
N 3540 -170 2900 -170 {lab=BUFN}
N 2900 -170 2000 -170 {lab=BUFN}
N 2000 -170 1720 -170 {lab=BUFN}
N 1720 -170 1720 10 {lab=BUFN}
N 3540 -130 3540 -150 {lab=RBUFN}
N 3540 -150 3620 -150 {lab=RBUFN}
N 2900 -170 2900 -130 {lab=BUFN}
N 2000 -170 2000 10 {lab=BUFN}
N 2900 70 2900 120 {lab=GN}
N 2900 120 2600 120 {lab=GN}
N 2600 120 2280 120 {lab=GN}
N 2280 120 2000 120 {lab=GN}
N 2000 120 1720 120 {lab=GN}
N 1720 120 1640 120 {lab=GN}
N 2600 70 2600 120 {lab=GN}
N 2000 70 2000 120 {lab=GN}
N 2280 70 2280 120 {lab=GN}
N 1720 70 1720 120 {lab=GN}
N 1420 -330 1420 -340 {lab=VDD}
N 1420 -300 1500 -300 {lab=VDD}
N 1500 -300 1500 -340 {lab=VDD}
N 1500 -340 1420 -340 {lab=VDD}
N 1420 -340 1420 -370 {lab=VDD}
N 1420 -130 1420 -120 {lab=VSS}
N 1420 -160 1500 -160 {lab=VSS}
N 1500 -160 1500 -120 {lab=VSS}
N 1500 -120 1420 -120 {lab=VSS}
N 1420 -120 1420 -90 {lab=VSS}
N 1380 -300 1360 -300 {lab=MODE}
N 1360 -300 1360 -230 {lab=MODE}
N 1360 -230 1360 -160 {lab=MODE}
N 1360 -160 1380 -160 {lab=MODE}
N 1360 -230 1340 -230 {lab=MODE}
N 1420 -270 1420 -230 {lab=MODEB}
N 1420 -230 1420 -190 {lab=MODEB}
N 1420 -230 1480 -230 {lab=MODEB}
C {devices/iopin.sym} -1180 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1180 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1180 -220 0 0 {name=p3 lab=BUFP}
C {devices/ipin.sym} -1180 -180 0 0 {name=p4 lab=BUFN}
C {devices/ipin.sym} -1180 -140 0 0 {name=p13 lab=RBUFP}
C {devices/ipin.sym} -1180 -100 0 0 {name=p14 lab=RBUFN}
C {devices/opin.sym} -1180 -60 0 0 {name=p5 lab=GP}
C {devices/opin.sym} -1180 -20 0 0 {name=p6 lab=GN}
C {devices/opin.sym} -1180 20 0 0 {name=p7 lab=LP}
C {devices/opin.sym} -1180 60 0 0 {name=p8 lab=LN}
C {devices/ipin.sym} -1180 100 0 0 {name=p9 lab=TRK}
C {devices/ipin.sym} -1180 140 0 0 {name=p10 lab=TRKB}
C {devices/ipin.sym} -1180 180 0 0 {name=p11 lab=MODE}
C {devices/ipin.sym} -1180 220 0 0 {name=p12 lab=VBNL}
C {sky130_fd_pr/res_high_po_0p35.sym} -640 -100 2 1 {name=RLP
L=1050
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -660 -100 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -660 40 0 0 {name=MAP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -700 40 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -560 40 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -660 180 0 0 {name=MKP
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -700 180 0 0 {name=l4 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} -640 250 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -720 -30 0 0 {name=l6 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} -640 110 0 1 {name=l7 sig_type=std_logic lab=TLP}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 2 1 {name=RG1P
L=175
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 40 2 1 {name=RG2P
L=525
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=AP}
C {sky130_fd_pr/nfet_01v8.sym} 280 40 0 0 {name=MMNP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 40 0 0 {name=l11 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 380 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 40 2 1 {name=MMPP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 40 0 0 {name=l13 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 700 40 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 40 0 0 {name=MBNP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 40 0 0 {name=l15 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 980 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 40 2 1 {name=MBPP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l17 sig_type=std_logic lab=TRKB}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -720 -170 0 0 {name=l19 sig_type=std_logic lab=BUFP}
C {devices/lab_pin.sym} -720 -150 0 0 {name=l45 sig_type=std_logic lab=RBUFP}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l20 sig_type=std_logic lab=GP}
C {sky130_fd_pr/res_high_po_0p35.sym} 3540 -100 2 0 {name=RLN
L=1050
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3560 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3560 40 0 1 {name=MAN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 40 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3460 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3560 180 0 1 {name=MKN
L=2
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 180 0 1 {name=l24 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} 3540 250 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l26 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 3540 110 0 0 {name=l27 sig_type=std_logic lab=TLN}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -100 2 0 {name=RG1N
L=175
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 40 2 0 {name=RG2N
L=525
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2920 40 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l30 sig_type=std_logic lab=AN}
C {sky130_fd_pr/nfet_01v8.sym} 2620 40 0 1 {name=MMNN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 40 0 1 {name=l31 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 2520 40 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 2 0 {name=MMPN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2340 40 0 1 {name=l33 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 2200 40 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 40 0 1 {name=MBNN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 40 0 1 {name=l35 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1920 40 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 40 2 0 {name=MBPN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 40 0 1 {name=l37 sig_type=std_logic lab=TRKB}
C {devices/lab_pin.sym} 1640 40 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l39 sig_type=std_logic lab=BUFN}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l46 sig_type=std_logic lab=RBUFN}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l40 sig_type=std_logic lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MIP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -160 0 0 {name=MIN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -230 0 0 {name=l43 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l44 sig_type=std_logic lab=MODEB}
T {6 times R_G, so I_L R_L = I_S R_G} -725 -108 0 1 0.2 0.2 {layer=8}
T {from RBUFP, L's own follower on INP,
so I_L stays off BUFP in track} -790 -135 0 1 0.2 0.2 {layer=8}
T {gate on VDD, a copy of the
hold-side steering device} -750 25 0 1 0.2 0.2 {layer=8}
T {1 uA on a copy of VBNS, the tail sink's
density in scan mode. MKLP joins in
low-power mode, so L and G clip at the
same BUF in both modes} -760 165 0 1 0.2 0.2 {layer=8}
T {I_S R_G = 1.0 V at tt in scan mode,
0.93 V or more at ff_hot with low R} -80 -125 0 1 0.2 0.2 {layer=8}
T {3 times R_G more in low-power mode,
where I_S is 1.5 uA} -80 15 0 1 0.2 0.2 {layer=8}
T {shorts the low-power segment in scan mode.
Static, sized only for an on-resistance
well under R_G} 260 145 0 0 0.2 0.2 {layer=8}
T {track bypass of R_G. The NMOS alone stops
conducting at BUF 1.41 V at ss_cold.
Small for little charge on G when it opens} 840 145 0 0 0.2 0.2 {layer=8}
T {P half} -760 -340 0 0 0.4 0.4 {}
T {R_L over the stack copy} -760 -260 0 0 0.4 0.4 {}
T {R_G} -60 -260 0 0 0.4 0.4 {}
T {segment short} 240 -260 0 0 0.4 0.4 {}
T {track bypass} 820 -260 0 0 0.4 0.4 {}
T {as RLP} 3625 -108 0 0 0.2 0.2 {layer=8}
T {from RBUFN} 3690 -135 0 0 0.2 0.2 {layer=8}
T {as MAP} 3650 33 0 0 0.2 0.2 {layer=8}
T {as MKP} 3660 173 0 0 0.2 0.2 {layer=8}
T {as RG1P} 2980 -108 0 0 0.2 0.2 {layer=8}
T {as RG2P} 2980 32 0 0 0.2 0.2 {layer=8}
T {as MMNP and MMPP} 2640 145 0 1 0.2 0.2 {layer=8}
T {as MBNP and MBPP} 2060 145 0 1 0.2 0.2 {layer=8}
T {N half} 3660 -340 0 1 0.4 0.4 {}
T {R_L over the stack copy} 3660 -260 0 1 0.4 0.4 {}
T {R_G} 2960 -260 0 1 0.4 0.4 {}
T {segment short} 2660 -260 0 1 0.4 0.4 {}
T {track bypass} 2080 -260 0 1 0.4 0.4 {}
T {minimum size, static} 1340 -60 0 0 0.2 0.2 {layer=8}
T {mode inverter} 1290 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 0 0 0 {name=MKLP
L=2
W=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1520 0 0 0 {name=l901 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} -1480 -30 0 1 {name=l902 sig_type=std_logic lab=DKP}
C {devices/lab_pin.sym} -1480 30 0 1 {name=l903 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1480 0 0 1 {name=l904 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1500 140 0 0 {name=MSKP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1520 140 0 0 {name=l905 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} -1480 110 0 1 {name=l906 sig_type=std_logic lab=TLP}
C {devices/lab_pin.sym} -1480 170 0 1 {name=l907 sig_type=std_logic lab=DKP}
C {devices/lab_pin.sym} -1480 140 0 1 {name=l908 sig_type=std_logic lab=VSS}
T {P half, low-power sink units} -1540 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MKLN
L=2
W=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l909 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l910 sig_type=std_logic lab=DKN}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l911 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l912 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 140 0 0 {name=MSKN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 140 0 0 {name=l913 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 4220 110 0 1 {name=l914 sig_type=std_logic lab=TLN}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l915 sig_type=std_logic lab=DKN}
C {devices/lab_pin.sym} 4220 140 0 1 {name=l916 sig_type=std_logic lab=VSS}
T {N half, low-power sink units} 4160 -80 0 0 0.4 0.4 {}
T {10 more units of the L sink, switched in
for low-power mode at the tail sink's density.
Two short of I_S's ratio, so L sits as high
against its follower as G does against BUF
in hold, which droop_mux needs} -1440 -40 0 0 0.2 0.2 {layer=8}
T {leg switch on the drain side, so no
node of the idle units floats} -1440 170 0 0 0.2 0.2 {layer=8}
T {as the P half} 4260 -40 0 0 0.2 0.2 {layer=8}
