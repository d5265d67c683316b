v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -190 20 -180 {lab=HP}
N 20 -220 100 -220 {lab=HP}
N 100 -220 100 -180 {lab=HP}
N 100 -180 20 -180 {lab=HP}
N 20 -250 20 -280 {lab=VDD}
N -20 0 -40 0 {lab=HLDB}
N 20 0 100 0 {lab=VSS}
N 20 -180 20 -30 {lab=HP}
N -280 0 -260 0 {lab=HLD}
N -320 0 -400 0 {lab=VSS}
N -320 -30 -320 -220 {lab=GP}
N -320 -220 -20 -220 {lab=GP}
N -320 -220 -360 -220 {lab=GP}
N -20 200 -40 200 {lab=VBNS}
N 20 230 20 240 {lab=VSS}
N 20 200 100 200 {lab=VSS}
N 100 200 100 240 {lab=VSS}
N 100 240 20 240 {lab=VSS}
N 20 240 20 270 {lab=VSS}
N 20 30 20 170 {lab=TP}
N -320 30 -320 60 {lab=TP}
N -320 60 20 60 {lab=TP}
N 260 -220 240 -220 {lab=LN}
N 300 -190 300 -180 {lab=HP}
N 300 -220 380 -220 {lab=HP}
N 380 -220 380 -180 {lab=HP}
N 380 -180 300 -180 {lab=HP}
N 300 -250 300 -260 {lab=HP}
N 300 -260 380 -260 {lab=HP}
N 380 -260 380 -220 {lab=HP}
N 300 -180 300 -30 {lab=HP}
N 20 -110 300 -110 {lab=HP}
N 300 -110 460 -110 {lab=HP}
N 300 30 300 60 {lab=VSS}
N 1220 -190 1220 -180 {lab=HN}
N 1220 -220 1140 -220 {lab=HN}
N 1140 -220 1140 -180 {lab=HN}
N 1140 -180 1220 -180 {lab=HN}
N 1220 -250 1220 -280 {lab=VDD}
N 1260 0 1280 0 {lab=HLDB}
N 1220 0 1140 0 {lab=VSS}
N 1220 -180 1220 -30 {lab=HN}
N 1520 0 1500 0 {lab=HLD}
N 1560 0 1640 0 {lab=VSS}
N 1560 -30 1560 -220 {lab=GN}
N 1560 -220 1260 -220 {lab=GN}
N 1560 -220 1600 -220 {lab=GN}
N 1260 200 1280 200 {lab=VBNS}
N 1220 230 1220 240 {lab=VSS}
N 1220 200 1140 200 {lab=VSS}
N 1140 200 1140 240 {lab=VSS}
N 1140 240 1220 240 {lab=VSS}
N 1220 240 1220 270 {lab=VSS}
N 1220 30 1220 170 {lab=TN}
N 1560 30 1560 60 {lab=TN}
N 1560 60 1220 60 {lab=TN}
N 980 -220 1000 -220 {lab=LP}
N 940 -190 940 -180 {lab=HN}
N 940 -220 860 -220 {lab=HN}
N 860 -220 860 -180 {lab=HN}
N 860 -180 940 -180 {lab=HN}
N 940 -250 940 -260 {lab=HN}
N 940 -260 860 -260 {lab=HN}
N 860 -260 860 -220 {lab=HN}
N 940 -180 940 -30 {lab=HN}
N 1220 -110 940 -110 {lab=HN}
N 940 -110 780 -110 {lab=HN}
N 940 30 940 60 {lab=VSS}
C {devices/iopin.sym} -820 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -820 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -820 -220 0 0 {name=p3 lab=GP}
C {devices/ipin.sym} -820 -180 0 0 {name=p4 lab=GN}
C {devices/ipin.sym} -820 -140 0 0 {name=p5 lab=LP}
C {devices/ipin.sym} -820 -100 0 0 {name=p6 lab=LN}
C {devices/opin.sym} -820 -60 0 0 {name=p7 lab=HP}
C {devices/opin.sym} -820 -20 0 0 {name=p8 lab=HN}
C {devices/ipin.sym} -820 20 0 0 {name=p9 lab=HLD}
C {devices/ipin.sym} -820 60 0 0 {name=p10 lab=HLDB}
C {devices/ipin.sym} -820 100 0 0 {name=p11 lab=VBNS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=MSP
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTHP
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=HLDB}
C {devices/lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 1 {name=MTGP
L=0.15
W=0.84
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
C {devices/lab_pin.sym} -260 0 0 1 {name=l4 sig_type=std_logic lab=HLD}
C {devices/lab_pin.sym} -400 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 -220 0 0 {name=l6 sig_type=std_logic lab=GP}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MKP
L=2
W=2
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=VBNS}
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=TP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -220 0 0 {name=MCP
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l10 sig_type=std_logic lab=LN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CHP
W=11
L=11
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -110 0 1 {name=l11 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 300 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -220 0 1 {name=MSN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 1 {name=MTHN
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=HLDB}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=MTGN
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1500 0 0 0 {name=l16 sig_type=std_logic lab=HLD}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l18 sig_type=std_logic lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 1 {name=MKN
L=2
W=2
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l19 sig_type=std_logic lab=VBNS}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l21 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -220 0 1 {name=MCN
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -220 0 1 {name=l22 sig_type=std_logic lab=LP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 1 {name=CHN
W=11
L=11
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -110 0 0 {name=l23 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 940 60 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {deep n-well, body on H. Small gate, so
the clipped G drop at the sampling edge
couples little onto H. lvt keeps H
above the tail stack} -40 -330 0 1 0.2 0.2 {layer=8}
T {small channel charge at the
sampling edge, drop still under
20 mV at 6 uA} 40 40 0 0 0.2 0.2 {layer=8}
T {one minimum device, so the
overlap that kicks G as HLD
rises is small} -460 80 0 0 0.2 0.2 {layer=8}
T {tail sink, 6 times the VBNS diode
(4 units). 6 uA in scan, 1.5 uA in
low power, weak inversion so
Vdsat is near 0.1 V} 130 185 0 0 0.2 0.2 {layer=8}
T {replica of the sampler gate-to-H
capacitance in hold, with the tail
wiring's 0.4 to 0.6 fF onto H that the
extraction adds. Gate on the opposite L,
no channel path} 240 -350 0 0 0.2 0.2 {layer=8}
T {four 11 x 11 um units, 1.0 pF,
for kT/C and the feed-through budget;
split for the common-centroid array} 240 90 0 0 0.2 0.2 {layer=8}
T {P half} -120 -420 0 0 0.4 0.4 {}
T {as MSP} 1280 -262 0 0 0.2 0.2 {layer=8}
T {as MTHP} 1200 40 0 1 0.2 0.2 {layer=8}
T {as MTGP} 1640 80 0 1 0.2 0.2 {layer=8}
T {as MKP} 1110 190 0 1 0.2 0.2 {layer=8}
T {as MCP, gate on LP} 1000 -290 0 1 0.2 0.2 {layer=8}
T {as CHP} 1000 90 0 1 0.2 0.2 {layer=8}
T {N half} 1360 -420 0 1 0.4 0.4 {}
