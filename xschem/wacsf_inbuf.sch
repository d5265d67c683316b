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
T {lvt, body on source, one unit of three.
Low-power mode runs on this unit alone,
at the density and level of a single
W = 3 follower} 240 -20 0 0 0.2 0.2 {layer=8}
T {two more units, switched in for scan mode.
One unit carries the 3 uA of low-power mode and
three the 9 uA of scan mode, so the density,
and BUF, stay put across a mode change.
Scan mode gives up about 0.12 V under H} 40 260 0 0 0.2 0.2 {layer=8}
T {switch on the drain side, so no source node
floats in low-power mode. Minimum length,
about 3 mV at 6 uA} 40 350 0 0 0.2 0.2 {layer=8}
N 300 110 300 170 {lab=DFP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 80 0 0 {name=MFMP
L=0.5
W=3
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 80 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 300 50 0 1 {name=l12 sig_type=std_logic lab=BUFP}
C {devices/lab_pin.sym} 300 80 0 1 {name=l13 sig_type=std_logic lab=BUFP}
C {devices/lab_pin.sym} 300 140 0 1 {name=l14 sig_type=std_logic lab=DFP}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=MWP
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
C {devices/lab_pin.sym} 260 200 0 0 {name=l15 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 300 230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1000 110 1000 170 {lab=DFN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 80 0 1 {name=MFMN
L=0.5
W=3
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l19 sig_type=std_logic lab=BUFN}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l20 sig_type=std_logic lab=BUFN}
C {devices/lab_pin.sym} 1000 140 0 0 {name=l21 sig_type=std_logic lab=DFN}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 1 {name=MWN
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
C {devices/lab_pin.sym} 1040 200 0 1 {name=l22 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -420 130 0 0 {name=p8 lab=MODE}
T {as MFMP and MWP} 1080 250 0 0 0.2 0.2 {layer=8}
