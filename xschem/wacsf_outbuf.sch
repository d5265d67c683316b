v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -300 -40 -300 {lab=VBPO}
N 20 -330 20 -340 {lab=VDD}
N 20 -300 100 -300 {lab=VDD}
N 100 -300 100 -340 {lab=VDD}
N 100 -340 20 -340 {lab=VDD}
N 20 -340 20 -370 {lab=VDD}
N -20 -100 -40 -100 {lab=HP}
N 20 -130 20 -140 {lab=OUTP}
N 20 -100 100 -100 {lab=OUTP}
N 100 -100 100 -140 {lab=OUTP}
N 100 -140 20 -140 {lab=OUTP}
N 20 -270 20 -140 {lab=OUTP}
N -20 300 -40 300 {lab=VBNO}
N 20 330 20 340 {lab=VSS}
N 20 300 100 300 {lab=VSS}
N 100 300 100 340 {lab=VSS}
N 100 340 20 340 {lab=VSS}
N 20 340 20 370 {lab=VSS}
N 20 -70 20 170 {lab=xp}
N 20 170 20 270 {lab=xp}
N -320 100 -340 100 {lab=XPB}
N -280 130 -280 140 {lab=VSS}
N -280 100 -200 100 {lab=VSS}
N -200 100 -200 140 {lab=VSS}
N -200 140 -280 140 {lab=VSS}
N -280 140 -280 170 {lab=VSS}
N 20 -200 -280 -200 {lab=OUTP}
N -280 -200 -280 70 {lab=OUTP}
N -280 -200 -360 -200 {lab=OUTP}
N 540 100 520 100 {lab=ncas}
N 580 100 660 100 {lab=VSS}
N 580 130 580 170 {lab=xp}
N 580 170 20 170 {lab=xp}
N 540 -300 520 -300 {lab=VBPO}
N 580 -330 580 -340 {lab=VDD}
N 580 -300 660 -300 {lab=VDD}
N 660 -300 660 -340 {lab=VDD}
N 660 -340 580 -340 {lab=VDD}
N 580 -340 580 -370 {lab=VDD}
N 580 -270 580 -20 {lab=XPA}
N 580 -20 580 70 {lab=XPA}
N 820 -100 800 -100 {lab=ncas}
N 860 -100 960 -100 {lab=VSS}
N 860 -130 860 -170 {lab=VDD}
N 860 -70 860 -20 {lab=XPA}
N 860 -20 580 -20 {lab=XPA}
N 860 -20 1100 -20 {lab=XPA}
N 1100 -20 1100 30 {lab=XPA}
N 1100 -20 1180 -20 {lab=XPA}
N 1340 -300 1320 -300 {lab=VBPO}
N 1380 -330 1380 -340 {lab=VDD}
N 1380 -300 1460 -300 {lab=VDD}
N 1460 -300 1460 -340 {lab=VDD}
N 1460 -340 1380 -340 {lab=VDD}
N 1380 -340 1380 -370 {lab=VDD}
N 1340 300 1320 300 {lab=zp}
N 1320 300 1320 230 {lab=zp}
N 1320 230 1380 230 {lab=zp}
N 1380 330 1380 340 {lab=VSS}
N 1380 300 1460 300 {lab=VSS}
N 1460 300 1460 340 {lab=VSS}
N 1460 340 1380 340 {lab=VSS}
N 1380 340 1380 370 {lab=VSS}
N 1380 -270 1380 170 {lab=zp}
N 1380 170 1380 230 {lab=zp}
N 1380 230 1380 270 {lab=zp}
N 1100 90 1100 170 {lab=zp}
N 1100 170 1380 170 {lab=zp}
N 3620 -300 3640 -300 {lab=VBPO}
N 3580 -330 3580 -340 {lab=VDD}
N 3580 -300 3500 -300 {lab=VDD}
N 3500 -300 3500 -340 {lab=VDD}
N 3500 -340 3580 -340 {lab=VDD}
N 3580 -340 3580 -370 {lab=VDD}
N 3620 -100 3640 -100 {lab=HN}
N 3580 -130 3580 -140 {lab=OUTN}
N 3580 -100 3500 -100 {lab=OUTN}
N 3500 -100 3500 -140 {lab=OUTN}
N 3500 -140 3580 -140 {lab=OUTN}
N 3580 -270 3580 -140 {lab=OUTN}
N 3620 300 3640 300 {lab=VBNO}
N 3580 330 3580 340 {lab=VSS}
N 3580 300 3500 300 {lab=VSS}
N 3500 300 3500 340 {lab=VSS}
N 3500 340 3580 340 {lab=VSS}
N 3580 340 3580 370 {lab=VSS}
N 3580 -70 3580 170 {lab=xn}
N 3580 170 3580 270 {lab=xn}
N 3920 100 3940 100 {lab=XNB}
N 3880 130 3880 140 {lab=VSS}
N 3880 100 3800 100 {lab=VSS}
N 3800 100 3800 140 {lab=VSS}
N 3800 140 3880 140 {lab=VSS}
N 3880 140 3880 170 {lab=VSS}
N 3580 -200 3880 -200 {lab=OUTN}
N 3880 -200 3880 70 {lab=OUTN}
N 3880 -200 3960 -200 {lab=OUTN}
N 3060 100 3080 100 {lab=ncas}
N 3020 100 2940 100 {lab=VSS}
N 3020 130 3020 170 {lab=xn}
N 3020 170 3580 170 {lab=xn}
N 3060 -300 3080 -300 {lab=VBPO}
N 3020 -330 3020 -340 {lab=VDD}
N 3020 -300 2940 -300 {lab=VDD}
N 2940 -300 2940 -340 {lab=VDD}
N 2940 -340 3020 -340 {lab=VDD}
N 3020 -340 3020 -370 {lab=VDD}
N 3020 -270 3020 -20 {lab=XNA}
N 3020 -20 3020 70 {lab=XNA}
N 2780 -100 2800 -100 {lab=ncas}
N 2740 -100 2640 -100 {lab=VSS}
N 2740 -130 2740 -170 {lab=VDD}
N 2740 -70 2740 -20 {lab=XNA}
N 2740 -20 3020 -20 {lab=XNA}
N 2740 -20 2500 -20 {lab=XNA}
N 2500 -20 2500 30 {lab=XNA}
N 2500 -20 2420 -20 {lab=XNA}
N 2260 -300 2280 -300 {lab=VBPO}
N 2220 -330 2220 -340 {lab=VDD}
N 2220 -300 2140 -300 {lab=VDD}
N 2140 -300 2140 -340 {lab=VDD}
N 2140 -340 2220 -340 {lab=VDD}
N 2220 -340 2220 -370 {lab=VDD}
N 2260 300 2280 300 {lab=zn}
N 2280 300 2280 230 {lab=zn}
N 2280 230 2220 230 {lab=zn}
N 2220 330 2220 340 {lab=VSS}
N 2220 300 2140 300 {lab=VSS}
N 2140 300 2140 340 {lab=VSS}
N 2140 340 2220 340 {lab=VSS}
N 2220 340 2220 370 {lab=VSS}
N 2220 -270 2220 170 {lab=zn}
N 2220 170 2220 230 {lab=zn}
N 2220 230 2220 270 {lab=zn}
N 2500 90 2500 170 {lab=zn}
N 2500 170 2220 170 {lab=zn}
N 1760 -300 1740 -300 {lab=VBPO}
N 1800 -330 1800 -340 {lab=VDD}
N 1800 -300 1880 -300 {lab=VDD}
N 1880 -300 1880 -340 {lab=VDD}
N 1880 -340 1800 -340 {lab=VDD}
N 1800 -340 1800 -370 {lab=VDD}
N 1800 100 1900 100 {lab=VSS}
N 1760 100 1760 40 {lab=nclamp}
N 1760 40 1800 40 {lab=nclamp}
N 1760 300 1760 240 {lab=nrep}
N 1760 240 1800 240 {lab=nrep}
N 1800 330 1800 340 {lab=VSS}
N 1800 300 1880 300 {lab=VSS}
N 1880 300 1880 340 {lab=VSS}
N 1880 340 1800 340 {lab=VSS}
N 1800 340 1800 370 {lab=VSS}
N 1800 -270 1800 -170 {lab=nclamp_top}
N 1800 -110 1800 40 {lab=nclamp}
N 1800 40 1800 70 {lab=nclamp}
N 1800 130 1800 240 {lab=nrep}
N 1800 240 1800 270 {lab=nrep}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -320 0 0 {name=p3 lab=HP}
C {devices/ipin.sym} -900 -280 0 0 {name=p4 lab=HN}
C {devices/opin.sym} -900 -240 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -900 -200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -900 -160 0 0 {name=p7 lab=VBPO}
C {devices/ipin.sym} -900 -120 0 0 {name=p8 lab=VBNO}
C {devices/iopin.sym} -900 -80 0 0 {name=p9 lab=XPA}
C {devices/ipin.sym} -900 -40 0 0 {name=p10 lab=XPB}
C {devices/iopin.sym} -900 0 0 0 {name=p11 lab=XNA}
C {devices/ipin.sym} -900 40 0 0 {name=p12 lab=XNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MUPP
L=4
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1P
L=0.75
W=40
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
C {devices/lab_pin.sym} -40 -100 0 0 {name=l3 sig_type=std_logic lab=HP}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSKP
L=4
W=2
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 300 0 0 {name=l4 sig_type=std_logic lab=VBNO}
C {devices/lab_pin.sym} 20 370 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l6 sig_type=std_logic lab=xp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=M2P
L=0.5
W=4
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
C {devices/lab_pin.sym} -340 100 0 0 {name=l7 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} -280 170 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 -200 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=M3P
L=0.5
W=1
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 100 0 0 {name=l10 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 660 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MYP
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
C {devices/lab_pin.sym} 520 -300 0 0 {name=l12 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -100 0 0 {name=MCLP
L=0.5
W=10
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
C {devices/lab_pin.sym} 800 -100 0 0 {name=l14 sig_type=std_logic lab=nclamp}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 60 0 0 {name=CCP
W=16
L=16
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -20 0 1 {name=l17 sig_type=std_logic lab=XPA}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -300 0 0 {name=MZSP
L=8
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
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l18 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 1380 -370 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 300 0 0 {name=MZP
L=0.5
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
C {devices/lab_pin.sym} 1380 370 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l21 sig_type=std_logic lab=zp}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 1 {name=MUPN
L=4
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3640 -300 0 1 {name=l22 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 3580 -370 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -100 0 1 {name=M1N
L=0.75
W=40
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
C {devices/lab_pin.sym} 3640 -100 0 1 {name=l24 sig_type=std_logic lab=HN}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 1 {name=MSKN
L=4
W=2
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3640 300 0 1 {name=l25 sig_type=std_logic lab=VBNO}
C {devices/lab_pin.sym} 3580 370 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 40 0 0 {name=l27 sig_type=std_logic lab=xn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 100 0 1 {name=M2N
L=0.5
W=4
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
C {devices/lab_pin.sym} 3940 100 0 1 {name=l28 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 3880 170 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3960 -200 0 1 {name=l30 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 3040 100 0 1 {name=M3N
L=0.5
W=1
nf=1
mult=50
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 100 0 1 {name=l31 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 2940 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -300 0 1 {name=MYN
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
C {devices/lab_pin.sym} 3080 -300 0 1 {name=l33 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 -100 0 1 {name=MCLN
L=0.5
W=10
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
C {devices/lab_pin.sym} 2800 -100 0 1 {name=l35 sig_type=std_logic lab=nclamp}
C {devices/lab_pin.sym} 2640 -100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 -170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 60 0 1 {name=CCN
W=16
L=16
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l38 sig_type=std_logic lab=XNA}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -300 0 1 {name=MZSN
L=8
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
C {devices/lab_pin.sym} 2280 -300 0 1 {name=l39 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 300 0 1 {name=MZN
L=0.5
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
C {devices/lab_pin.sym} 2220 370 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l42 sig_type=std_logic lab=zn}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -300 0 0 {name=MB1
L=16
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
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l43 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 100 0 0 {name=MB2
L=0.5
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
C {devices/lab_pin.sym} 1900 100 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 300 0 0 {name=MB3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l47 sig_type=std_logic lab=nclamp}
C {devices/lab_pin.sym} 1800 180 0 1 {name=l48 sig_type=std_logic lab=nrep}
N 1760 600 1740 600 {lab=VBPO}
N 1800 570 1800 540 {lab=VDD}
N 1800 600 1840 600 {lab=VDD}
N 1840 600 1840 570 {lab=VDD}
N 1840 570 1800 570 {lab=VDD}
N 1800 630 1800 770 {lab=ncas}
N 1760 800 1760 720 {lab=ncas}
N 1760 720 1800 720 {lab=ncas}
N 1800 800 1880 800 {lab=VSS}
N 1800 830 1800 970 {lab=nfold}
N 1800 1000 1880 1000 {lab=VSS}
N 1800 1030 1800 1060 {lab=VSS}
N 1760 1000 1740 1000 {lab=VBNO}
C {sky130_fd_pr/pfet_01v8.sym} 1780 600 0 0 {name=MBF
L=16
W=3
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
C {devices/lab_pin.sym} 1740 600 0 0 {name=l49 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 1800 540 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 800 0 0 {name=MBA
L=0.5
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
C {devices/lab_pin.sym} 1880 800 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 700 0 1 {name=l52 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1000 0 0 {name=MBR
L=4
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
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l53 sig_type=std_logic lab=VBNO}
C {devices/lab_pin.sym} 1880 1000 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 900 0 1 {name=l55 sig_type=std_logic lab=nfold}
C {devices/lab_pin.sym} 1800 1060 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1760 -140 1740 -140 {lab=VBPO}
N 1800 -140 1880 -140 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -140 0 0 {name=MB1B
L=16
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
C {devices/lab_pin.sym} 1740 -140 0 0 {name=l57 sig_type=std_logic lab=VBPO}
C {devices/lab_pin.sym} 1880 -140 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {6 I_O, sets the rising slew
(3 V/us into 2 pF)} 140 -325 0 0 0.2 0.2 {layer=8}
T {4.8 uA in moderate inversion,
L=0.75 for low DIBL} 140 -125 0 0 0.2 0.2 {layer=8}
T {6 I_O in 48 units, carries M1 plus the Y branch.
Vdsat 0.055 to 0.072 V at 85 C, so X can sit low} 140 290 0 0 0.2 0.2 {layer=8}
T {small gate load on Y, near
weak inversion at 1.2 uA} -400 85 0 1 0.2 0.2 {layer=8}
T {50 units of MBA's size at about 1/15 of
its density, so X sits a few UT above nfold} 720 85 0 0 0.2 0.2 {layer=8}
T {I_O into Y} 720 -318 0 0 0.2 0.2 {layer=8}
T {holds Y near nrep while M1 is off,
60 to 75 nA idle in scan mode at 85 C} 1020 -125 0 0 0.2 0.2 {layer=8}
T {about 0.5 pF, for 60 degrees with the wide
sink and M3 on X. Scan-mode crossing 6 to 7 MHz} 1000 190 0 0 0.2 0.2 {layer=8}
T {half of I_O into the zero diode} 1250 -318 0 1 0.2 0.2 {layer=8}
T {M2 density, so its 1/gm tracks
M2 in both modes} 1300 285 0 1 0.2 0.2 {layer=8}
T {P half} -120 -520 0 0 0.4 0.4 {}
T {as MUPP} 3460 -325 0 1 0.2 0.2 {layer=8}
T {as M1P} 3460 -125 0 1 0.2 0.2 {layer=8}
T {as MSKP} 3460 290 0 1 0.2 0.2 {layer=8}
T {as M2P} 4000 85 0 0 0.2 0.2 {layer=8}
T {as M3P} 2880 85 0 1 0.2 0.2 {layer=8}
T {as MYP} 2880 -318 0 1 0.2 0.2 {layer=8}
T {as MCLP} 2580 -125 0 1 0.2 0.2 {layer=8}
T {as CCP} 2600 190 0 1 0.2 0.2 {layer=8}
T {as MZSP} 2350 -318 0 0 0.2 0.2 {layer=8}
T {as MZP} 2300 285 0 0 0.2 0.2 {layer=8}
T {N half} 3720 -520 0 1 0.4 0.4 {}
T {MB1 and MB1B in series,
about 1/8 of I_O} 1920 -325 0 0 0.2 0.2 {layer=8}
T {sets nclamp for the
clamps alone} 1960 60 0 0 0.2 0.2 {layer=8}
T {M2 replica at 1/8 density,
70 to 110 mV below Y} 1920 285 0 0 0.2 0.2 {layer=8}
T {clamp bias} 1600 -520 0 0 0.4 0.4 {}
T {fold bias} 1600 480 0 0 0.4 0.4 {}
T {0.3 I_O} 1920 575 0 0 0.2 0.2 {layer=8}
T {one unit of M3 at its own current,
sets ncas} 1920 775 0 0 0.2 0.2 {layer=8}
T {sink unit in triode at VBNO. Lifts MBA's
source 25 to 40 mV, so X = nfold + Vgs(MBA)
- Vgs(M3) follows the sink's Vdsat at
every process} 1920 975 0 0 0.2 0.2 {layer=8}
