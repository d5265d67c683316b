v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 300 -40 300 {lab=IBIAS}
N -40 300 -40 240 {lab=IBIAS}
N -40 240 20 240 {lab=IBIAS}
N 20 330 20 340 {lab=VSS}
N 20 300 100 300 {lab=VSS}
N 100 300 100 340 {lab=VSS}
N 100 340 20 340 {lab=VSS}
N 20 340 20 370 {lab=VSS}
N 20 270 20 -100 {lab=IBIAS}
N 300 -300 280 -300 {lab=VPR}
N 280 -300 280 -240 {lab=VPR}
N 280 -240 340 -240 {lab=VPR}
N 340 -330 340 -340 {lab=VDD}
N 340 -300 420 -300 {lab=VDD}
N 420 -300 420 -340 {lab=VDD}
N 420 -340 340 -340 {lab=VDD}
N 340 -340 340 -370 {lab=VDD}
N 300 300 280 300 {lab=IBIAS}
N 340 330 340 340 {lab=VSS}
N 340 300 420 300 {lab=VSS}
N 420 300 420 340 {lab=VSS}
N 420 340 340 340 {lab=VSS}
N 340 340 340 370 {lab=VSS}
N 340 -270 340 270 {lab=VPR}
N 660 -300 640 -300 {lab=VBPI}
N 640 -300 640 -240 {lab=VBPI}
N 640 -240 700 -240 {lab=VBPI}
N 700 -330 700 -340 {lab=VDD}
N 700 -300 780 -300 {lab=VDD}
N 780 -300 780 -340 {lab=VDD}
N 780 -340 700 -340 {lab=VDD}
N 700 -340 700 -370 {lab=VDD}
N 660 100 640 100 {lab=IBIAS}
N 700 100 780 100 {lab=VSS}
N 660 300 640 300 {lab=MODE}
N 700 330 700 340 {lab=VSS}
N 700 300 780 300 {lab=VSS}
N 780 300 780 340 {lab=VSS}
N 780 340 700 340 {lab=VSS}
N 700 340 700 370 {lab=VSS}
N 700 130 700 270 {lab=SIA}
N 980 100 960 100 {lab=IBIAS}
N 1020 100 1100 100 {lab=VSS}
N 980 300 960 300 {lab=MODEB}
N 1020 330 1020 340 {lab=VSS}
N 1020 300 1100 300 {lab=VSS}
N 1100 300 1100 340 {lab=VSS}
N 1100 340 1020 340 {lab=VSS}
N 1020 340 1020 370 {lab=VSS}
N 1020 130 1020 270 {lab=SIB}
N 700 -270 700 0 {lab=VBPI}
N 700 0 700 70 {lab=VBPI}
N 700 0 1020 0 {lab=VBPI}
N 1020 0 1020 70 {lab=VBPI}
N 1340 -300 1320 -300 {lab=MODEB}
N 1380 -330 1380 -340 {lab=VDD}
N 1380 -300 1460 -300 {lab=VDD}
N 1460 -300 1460 -340 {lab=VDD}
N 1460 -340 1380 -340 {lab=VDD}
N 1380 -340 1380 -370 {lab=VDD}
N 1340 -100 1320 -100 {lab=VPR}
N 1380 -100 1460 -100 {lab=VDD}
N 1380 -270 1380 -130 {lab=SSA}
N 1660 -300 1640 -300 {lab=MODE}
N 1700 -330 1700 -340 {lab=VDD}
N 1700 -300 1780 -300 {lab=VDD}
N 1780 -300 1780 -340 {lab=VDD}
N 1780 -340 1700 -340 {lab=VDD}
N 1700 -340 1700 -370 {lab=VDD}
N 1660 -100 1640 -100 {lab=VPR}
N 1700 -100 1780 -100 {lab=VDD}
N 1700 -270 1700 -130 {lab=SSB}
N 1340 300 1320 300 {lab=VBNS}
N 1320 300 1320 240 {lab=VBNS}
N 1320 240 1380 240 {lab=VBNS}
N 1380 330 1380 340 {lab=VSS}
N 1380 300 1460 300 {lab=VSS}
N 1460 300 1460 340 {lab=VSS}
N 1460 340 1380 340 {lab=VSS}
N 1380 340 1380 370 {lab=VSS}
N 1380 -70 1380 0 {lab=VBNS}
N 1380 0 1380 270 {lab=VBNS}
N 1380 0 1700 0 {lab=VBNS}
N 1700 0 1700 -70 {lab=VBNS}
N 20 1020 20 1010 {lab=VDD}
N 20 1050 100 1050 {lab=VDD}
N 100 1050 100 1010 {lab=VDD}
N 100 1010 20 1010 {lab=VDD}
N 20 1010 20 980 {lab=VDD}
N 20 1280 20 1290 {lab=VSS}
N 20 1250 100 1250 {lab=VSS}
N 100 1250 100 1290 {lab=VSS}
N 100 1290 20 1290 {lab=VSS}
N 20 1290 20 1320 {lab=VSS}
N -20 1050 -20 1250 {lab=MODE}
N -20 1150 -40 1150 {lab=MODE}
N 20 1080 20 1220 {lab=MODEB}
N 20 1150 80 1150 {lab=MODEB}
N 360 850 340 850 {lab=VPR}
N 400 850 480 850 {lab=VDD}
N 480 850 480 810 {lab=VDD}
N 480 810 400 810 {lab=VDD}
N 400 810 400 780 {lab=VDD}
N 360 1450 340 1450 {lab=VBNL}
N 340 1450 340 1390 {lab=VBNL}
N 340 1390 400 1390 {lab=VBNL}
N 400 1480 400 1490 {lab=VSS}
N 400 1450 480 1450 {lab=VSS}
N 480 1450 480 1490 {lab=VSS}
N 480 1490 400 1490 {lab=VSS}
N 400 1490 400 1520 {lab=VSS}
N 400 880 400 1420 {lab=VBNL}
N 720 850 700 850 {lab=VBPO}
N 700 850 700 910 {lab=VBPO}
N 700 910 760 910 {lab=VBPO}
N 760 820 760 810 {lab=VDD}
N 760 850 840 850 {lab=VDD}
N 840 850 840 810 {lab=VDD}
N 840 810 760 810 {lab=VDD}
N 760 810 760 780 {lab=VDD}
N 720 1250 700 1250 {lab=IBIAS}
N 760 1250 840 1250 {lab=VSS}
N 720 1450 700 1450 {lab=MODE}
N 760 1480 760 1490 {lab=VSS}
N 760 1450 840 1450 {lab=VSS}
N 840 1450 840 1490 {lab=VSS}
N 840 1490 760 1490 {lab=VSS}
N 760 1490 760 1520 {lab=VSS}
N 760 1280 760 1420 {lab=SPA}
N 1040 1050 1020 1050 {lab=IBIAS}
N 1080 1050 1160 1050 {lab=VSS}
N 1040 1250 1020 1250 {lab=IBIAS}
N 1080 1250 1160 1250 {lab=VSS}
N 1040 1450 1020 1450 {lab=MODEB}
N 1080 1480 1080 1490 {lab=VSS}
N 1080 1450 1160 1450 {lab=VSS}
N 1160 1450 1160 1490 {lab=VSS}
N 1160 1490 1080 1490 {lab=VSS}
N 1080 1490 1080 1520 {lab=VSS}
N 1080 1080 1080 1220 {lab=KPB}
N 1080 1280 1080 1420 {lab=SPB}
N 760 880 760 950 {lab=VBPO}
N 760 950 760 1220 {lab=VBPO}
N 760 950 1080 950 {lab=VBPO}
N 1080 950 1080 1020 {lab=VBPO}
N 1400 850 1380 850 {lab=MODEB}
N 1440 820 1440 810 {lab=VDD}
N 1440 850 1520 850 {lab=VDD}
N 1520 850 1520 810 {lab=VDD}
N 1520 810 1440 810 {lab=VDD}
N 1440 810 1440 780 {lab=VDD}
N 1400 1050 1380 1050 {lab=VPR}
N 1440 1050 1520 1050 {lab=VDD}
N 1440 880 1440 1020 {lab=SNA}
N 1400 1450 1380 1450 {lab=VBNO}
N 1380 1450 1380 1390 {lab=VBNO}
N 1380 1390 1440 1390 {lab=VBNO}
N 1440 1480 1440 1490 {lab=VSS}
N 1440 1450 1520 1450 {lab=VSS}
N 1520 1450 1520 1490 {lab=VSS}
N 1520 1490 1440 1490 {lab=VSS}
N 1440 1490 1440 1520 {lab=VSS}
N 1720 850 1700 850 {lab=MODE}
N 1760 820 1760 810 {lab=VDD}
N 1760 850 1840 850 {lab=VDD}
N 1840 850 1840 810 {lab=VDD}
N 1840 810 1760 810 {lab=VDD}
N 1760 810 1760 780 {lab=VDD}
N 1720 1050 1700 1050 {lab=VPR}
N 1760 1050 1840 1050 {lab=VDD}
N 1720 1250 1700 1250 {lab=VPR}
N 1760 1250 1840 1250 {lab=VDD}
N 1760 880 1760 1020 {lab=SNB}
N 1760 1080 1760 1220 {lab=KNB}
N 1440 1080 1440 1350 {lab=VBNO}
N 1440 1350 1440 1420 {lab=VBNO}
N 1760 1280 1760 1350 {lab=VBNO}
N 1760 1350 1440 1350 {lab=VBNO}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -220 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -500 -180 0 0 {name=p4 lab=MODE}
C {devices/opin.sym} -500 -140 0 0 {name=p5 lab=VBPI}
C {devices/opin.sym} -500 -100 0 0 {name=p6 lab=VBNS}
C {devices/opin.sym} -500 -60 0 0 {name=p7 lab=VBNL}
C {devices/opin.sym} -500 -20 0 0 {name=p8 lab=VBPO}
C {devices/opin.sym} -500 20 0 0 {name=p9 lab=VBNO}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=MPR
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MNR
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
C {devices/lab_pin.sym} 280 300 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 340 370 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=VPR}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=MDI
L=2
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MLIA
L=2
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 780 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MSIA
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
C {devices/lab_pin.sym} 640 300 0 0 {name=l10 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 700 370 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 200 0 1 {name=l12 sig_type=std_logic lab=SIA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MLIB
L=2
W=2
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
C {devices/lab_pin.sym} 960 100 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MSIB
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
C {devices/lab_pin.sym} 960 300 0 0 {name=l15 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l17 sig_type=std_logic lab=SIB}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l18 sig_type=std_logic lab=VBPI}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -300 0 0 {name=MSSA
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
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l19 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1380 -370 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=MLSA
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l21 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l23 sig_type=std_logic lab=SSA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MSSB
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
C {devices/lab_pin.sym} 1640 -300 0 0 {name=l24 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -100 0 0 {name=MLSB
L=2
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
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l26 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l28 sig_type=std_logic lab=SSB}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MDS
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
C {devices/lab_pin.sym} 1380 370 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l30 sig_type=std_logic lab=VBNS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MIP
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
C {devices/lab_pin.sym} 20 980 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MIN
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
C {devices/lab_pin.sym} 20 1320 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 1150 0 0 {name=l33 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 80 1150 0 1 {name=l34 sig_type=std_logic lab=MODEB}
C {sky130_fd_pr/pfet_01v8.sym} 380 850 0 0 {name=MLL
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 850 0 0 {name=l35 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 400 780 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 1450 0 0 {name=MDL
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
C {devices/lab_pin.sym} 400 1520 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l38 sig_type=std_logic lab=VBNL}
C {sky130_fd_pr/pfet_01v8.sym} 740 850 0 0 {name=MDPO
L=4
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
C {devices/lab_pin.sym} 760 780 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 1250 0 0 {name=MLPA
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
C {devices/lab_pin.sym} 700 1250 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 840 1250 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 1450 0 0 {name=MSPA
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
C {devices/lab_pin.sym} 700 1450 0 0 {name=l42 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 760 1520 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1350 0 1 {name=l44 sig_type=std_logic lab=SPA}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1050 0 0 {name=MLPB
L=2
W=2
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
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l45 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1160 1050 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1250 0 0 {name=MLPC
L=2
W=2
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
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l47 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1160 1250 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1450 0 0 {name=MSPB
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
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l49 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1080 1520 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1150 0 1 {name=l51 sig_type=std_logic lab=KPB}
C {devices/lab_pin.sym} 1080 1350 0 1 {name=l52 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 760 1150 0 1 {name=l53 sig_type=std_logic lab=VBPO}
C {sky130_fd_pr/pfet_01v8.sym} 1420 850 0 0 {name=MSNA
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
C {devices/lab_pin.sym} 1380 850 0 0 {name=l54 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1050 0 0 {name=MLNA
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l56 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 950 0 1 {name=l58 sig_type=std_logic lab=SNA}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1450 0 0 {name=MDNO
L=4
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 1520 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 850 0 0 {name=MSNB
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
C {devices/lab_pin.sym} 1700 850 0 0 {name=l60 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1760 780 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1050 0 0 {name=MLNC
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1050 0 0 {name=l62 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1840 1050 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1250 0 0 {name=MLNB
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1250 0 0 {name=l64 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 1840 1250 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 950 0 1 {name=l66 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 1760 1150 0 1 {name=l67 sig_type=std_logic lab=KNB}
C {devices/lab_pin.sym} 1440 1150 0 1 {name=l68 sig_type=std_logic lab=VBNO}
T {reference} -80 -520 0 0 0.4 0.4 {}
T {reference diode, 1 uA,
0.25 uA a unit} -80 -470 0 0 0.2 0.2 {layer=8}
T {1 uA into the PMOS
reference diode (4 units)} 250 -470 0 0 0.2 0.2 {layer=8}
T {VBPI} 600 -520 0 0 0.4 0.4 {}
T {VBPI diode, 5 units. MLIA (5 units) is on in scan,
1.25 uA, MLIB (2 units) in low power, 0.5 uA.
Ratio 2.5} 600 -470 0 0 0.2 0.2 {layer=8}
T {leg switches in the sources} 640 400 0 0 0.2 0.2 {layer=8}
T {VBNS} 1280 -520 0 0 0.4 0.4 {}
T {VBNS diode, 4 units. MLSA (4 units) is on in scan,
1 uA, MLSB (1 unit) in low power, 0.25 uA.
Ratio 4} 1280 -470 0 0 0.2 0.2 {layer=8}
T {leg switches, as MSIA} 1810 -318 0 0 0.2 0.2 {layer=8}
T {mode inverter} -80 630 0 0 0.4 0.4 {}
T {minimum size, static} 60 1360 0 0 0.2 0.2 {layer=8}
T {VBNL} 300 630 0 0 0.4 0.4 {}
T {VBNL diode, 4 units, a copy of VBNS.
MLL (4 units) is on in scan, 1 uA,
MLLB (1 unit) in low power, 0.25 uA} 300 680 0 0 0.2 0.2 {layer=8}
T {VBPO} 660 630 0 0 0.4 0.4 {}
T {VBPO diode for the output buffer, L=4. 1 uA in scan
(MLPA, 4 units), 0.25 uA in low power
(MLPB and MLPC, 2 units each, in series)} 660 680 0 0 0.2 0.2 {layer=8}
T {leg switches, as MSIA} 700 1550 0 0 0.2 0.2 {layer=8}
T {VBNO} 1340 630 0 0 0.4 0.4 {}
T {VBNO diode, L=4, 8 units at the output sinks'
density. 1 uA in scan (MLNA,
4 units), 0.25 uA in low power
(MLNB and MLNC in series)} 1340 680 0 0 0.2 0.2 {layer=8}
T {leg switches, as MSIA} 1870 832 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 400 820 0 1 {name=l901 sig_type=std_logic lab=SLA}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MSLA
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
C {devices/lab_pin.sym} 580 900 0 0 {name=l902 sig_type=std_logic lab=MODEB}
C {devices/lab_pin.sym} 620 870 0 1 {name=l903 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 930 0 1 {name=l904 sig_type=std_logic lab=SLA}
C {devices/lab_pin.sym} 620 900 0 1 {name=l905 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MLLB
L=2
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
C {devices/lab_pin.sym} 580 1100 0 0 {name=l906 sig_type=std_logic lab=VPR}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l907 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l908 sig_type=std_logic lab=VBNL}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l909 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MSLB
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
C {devices/lab_pin.sym} 580 1250 0 0 {name=l910 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l911 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l912 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l913 sig_type=std_logic lab=VDD}
T {leg switches, as MSIA} 640 1300 0 0 0.2 0.2 {layer=8}
T {VBPI boost} 2300 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -300 0 0 {name=MBN
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l2001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l2002 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l2003 sig_type=std_logic lab=vgs_copy}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l2004 sig_type=std_logic lab=vgs_copy}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MBK
L=2
W=2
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
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l2005 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l2006 sig_type=std_logic lab=vgs_copy}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l2007 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l2008 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -300 0 0 {name=MBP
L=1
W=0.64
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
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l2009 sig_type=std_logic lab=vgs_copy}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l2010 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l2011 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l2012 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=MBT
L=2
W=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l2013 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l2014 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l2015 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l2016 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=MBD
L=2
W=2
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
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l2017 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l2018 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l2019 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l2020 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -100 0 0 {name=MBO
L=2
W=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l2021 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l2022 sig_type=std_logic lab=VBPI}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l2023 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l2024 sig_type=std_logic lab=VSS}
T {copy of the sampler, lvt, body on
source as in the core (needs its own
p-well in deep n-well when drawn).
4 units for matching: one unit spread
the boost 1.40 to 2.42 uA over 10
mismatch samples at fs hot} 2360 -400 0 0 0.2 0.2 {layer=8}
T {1 unit, 0.25 uA} 2360 -60 0 0 0.2 0.2 {layer=8}
T {copy of the input follower, lvt, body on
source. Its Vsg is the sampler copy's Vgs,
so it carries little where the follower's
Vsg exceeds the sampler's Vgs (tt, ss, sf)
and several times more where a fast PMOS
meets a slow NMOS (fs). L=1 halves the
current at tt against L=0.5 and widens
the ratio between tt and fs. W=0.64 gives
2.1 uA at fs hot over MBN's 4 units} 2760 -480 0 0 0.2 0.2 {layer=8}
T {threshold, 3 units (0.75 uA). It takes
all of MBP's current at tt, ss, sf and ff,
85 C included, so MBD is off there} 2760 -40 0 0 0.2 0.2 {layer=8}
T {excess over the threshold,
2 units} 3160 -40 0 0 0.2 0.2 {layer=8}
T {3 units: 1.5 times the excess
into the VBPI diode, which the
followers' sources copy 8 times
in either mode} 3560 -40 0 0 0.2 0.2 {layer=8}
