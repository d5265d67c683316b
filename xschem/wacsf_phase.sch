v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -90 20 -100 {lab=VDD}
N 20 -100 20 -120 {lab=VDD}
N 20 -60 100 -60 {lab=VDD}
N 100 -60 100 -100 {lab=VDD}
N 100 -100 20 -100 {lab=VDD}
N 20 90 20 100 {lab=VSS}
N 20 100 20 120 {lab=VSS}
N 20 60 100 60 {lab=VSS}
N 100 60 100 100 {lab=VSS}
N 100 100 20 100 {lab=VSS}
N -20 -60 -40 -60 {lab=CLK}
N -40 -60 -40 0 {lab=CLK}
N -40 0 -40 60 {lab=CLK}
N -40 60 -20 60 {lab=CLK}
N -60 0 -40 0 {lab=CLK}
N 20 -30 20 0 {lab=clkb}
N 20 0 20 30 {lab=clkb}
N 20 0 60 0 {lab=clkb}
N 300 -90 300 -100 {lab=VDD}
N 300 -100 300 -120 {lab=VDD}
N 300 -60 380 -60 {lab=VDD}
N 380 -60 380 -100 {lab=VDD}
N 380 -100 300 -100 {lab=VDD}
N 300 90 300 100 {lab=VSS}
N 300 100 300 120 {lab=VSS}
N 300 60 380 60 {lab=VSS}
N 380 60 380 100 {lab=VSS}
N 380 100 300 100 {lab=VSS}
N 260 -60 240 -60 {lab=clkb}
N 240 -60 240 0 {lab=clkb}
N 240 0 240 60 {lab=clkb}
N 240 60 260 60 {lab=clkb}
N 220 0 240 0 {lab=clkb}
N 300 -30 300 0 {lab=clkd}
N 300 0 300 30 {lab=clkd}
N 300 0 340 0 {lab=clkd}
N 580 -180 580 -190 {lab=VDD}
N 580 -190 580 -210 {lab=VDD}
N 580 -150 660 -150 {lab=VDD}
N 660 -150 660 -190 {lab=VDD}
N 660 -190 580 -190 {lab=VDD}
N 580 -120 580 -105 {lab=trk_s}
N 580 -105 580 -90 {lab=trk_s}
N 580 -60 660 -60 {lab=VDD}
N 580 90 580 100 {lab=VSS}
N 580 100 580 120 {lab=VSS}
N 580 60 660 60 {lab=VSS}
N 660 60 660 100 {lab=VSS}
N 660 100 580 100 {lab=VSS}
N 780 90 780 100 {lab=VSS}
N 780 100 780 120 {lab=VSS}
N 780 60 860 60 {lab=VSS}
N 860 60 860 100 {lab=VSS}
N 860 100 780 100 {lab=VSS}
N 580 -30 580 0 {lab=trk_n}
N 580 0 580 30 {lab=trk_n}
N 580 0 780 0 {lab=trk_n}
N 780 0 780 30 {lab=trk_n}
N 780 0 820 0 {lab=trk_n}
N 1140 -90 1140 -100 {lab=VDD}
N 1140 -100 1140 -120 {lab=VDD}
N 1140 -60 1220 -60 {lab=VDD}
N 1220 -60 1220 -100 {lab=VDD}
N 1220 -100 1140 -100 {lab=VDD}
N 1140 90 1140 100 {lab=VSS}
N 1140 100 1140 120 {lab=VSS}
N 1140 60 1220 60 {lab=VSS}
N 1220 60 1220 100 {lab=VSS}
N 1220 100 1140 100 {lab=VSS}
N 1100 -60 1080 -60 {lab=trk_n}
N 1080 -60 1080 0 {lab=trk_n}
N 1080 0 1080 60 {lab=trk_n}
N 1080 60 1100 60 {lab=trk_n}
N 1060 0 1080 0 {lab=trk_n}
N 1140 -30 1140 0 {lab=TRKB}
N 1140 0 1140 30 {lab=TRKB}
N 1140 0 1180 0 {lab=TRKB}
N 1420 -90 1420 -100 {lab=VDD}
N 1420 -100 1420 -120 {lab=VDD}
N 1420 -60 1500 -60 {lab=VDD}
N 1500 -60 1500 -100 {lab=VDD}
N 1500 -100 1420 -100 {lab=VDD}
N 1420 90 1420 100 {lab=VSS}
N 1420 100 1420 120 {lab=VSS}
N 1420 60 1500 60 {lab=VSS}
N 1500 60 1500 100 {lab=VSS}
N 1500 100 1420 100 {lab=VSS}
N 1380 -60 1360 -60 {lab=TRKB}
N 1360 -60 1360 0 {lab=TRKB}
N 1360 0 1360 60 {lab=TRKB}
N 1360 60 1380 60 {lab=TRKB}
N 1340 0 1360 0 {lab=TRKB}
N 1420 -30 1420 0 {lab=TRK}
N 1420 0 1420 30 {lab=TRK}
N 1420 0 1460 0 {lab=TRK}
N 1700 -90 1700 -100 {lab=VDD}
N 1700 -100 1700 -120 {lab=VDD}
N 1700 -60 1780 -60 {lab=VDD}
N 1780 -60 1780 -100 {lab=VDD}
N 1780 -100 1700 -100 {lab=VDD}
N 1700 90 1700 100 {lab=VSS}
N 1700 100 1700 120 {lab=VSS}
N 1700 60 1780 60 {lab=VSS}
N 1780 60 1780 100 {lab=VSS}
N 1780 100 1700 100 {lab=VSS}
N 1660 -60 1640 -60 {lab=TRK}
N 1640 -60 1640 0 {lab=TRK}
N 1640 0 1640 60 {lab=TRK}
N 1640 60 1660 60 {lab=TRK}
N 1620 0 1640 0 {lab=TRK}
N 1700 -30 1700 0 {lab=trk_d}
N 1700 0 1700 30 {lab=trk_d}
N 1700 0 1740 0 {lab=trk_d}
N 1980 -90 1980 -100 {lab=VDD}
N 1980 -100 1980 -120 {lab=VDD}
N 1980 -60 2060 -60 {lab=VDD}
N 2060 -60 2060 -100 {lab=VDD}
N 2060 -100 1980 -100 {lab=VDD}
N 1980 90 1980 100 {lab=VSS}
N 1980 100 1980 120 {lab=VSS}
N 1980 60 2060 60 {lab=VSS}
N 2060 60 2060 100 {lab=VSS}
N 2060 100 1980 100 {lab=VSS}
N 1940 -60 1920 -60 {lab=trk_d}
N 1920 -60 1920 0 {lab=trk_d}
N 1920 0 1920 60 {lab=trk_d}
N 1920 60 1940 60 {lab=trk_d}
N 1900 0 1920 0 {lab=trk_d}
N 1980 -30 1980 0 {lab=trk_fb}
N 1980 0 1980 30 {lab=trk_fb}
N 1980 0 2020 0 {lab=trk_fb}
N 580 460 580 450 {lab=VDD}
N 580 450 580 430 {lab=VDD}
N 580 490 660 490 {lab=VDD}
N 660 490 660 450 {lab=VDD}
N 660 450 580 450 {lab=VDD}
N 580 520 580 535 {lab=hld_s}
N 580 535 580 550 {lab=hld_s}
N 580 580 660 580 {lab=VDD}
N 580 730 580 740 {lab=VSS}
N 580 740 580 760 {lab=VSS}
N 580 700 660 700 {lab=VSS}
N 660 700 660 740 {lab=VSS}
N 660 740 580 740 {lab=VSS}
N 780 730 780 740 {lab=VSS}
N 780 740 780 760 {lab=VSS}
N 780 700 860 700 {lab=VSS}
N 860 700 860 740 {lab=VSS}
N 860 740 780 740 {lab=VSS}
N 580 610 580 640 {lab=hld_n}
N 580 640 580 670 {lab=hld_n}
N 580 640 780 640 {lab=hld_n}
N 780 640 780 670 {lab=hld_n}
N 780 640 820 640 {lab=hld_n}
N 1140 550 1140 540 {lab=VDD}
N 1140 540 1140 520 {lab=VDD}
N 1140 580 1220 580 {lab=VDD}
N 1220 580 1220 540 {lab=VDD}
N 1220 540 1140 540 {lab=VDD}
N 1140 730 1140 740 {lab=VSS}
N 1140 740 1140 760 {lab=VSS}
N 1140 700 1220 700 {lab=VSS}
N 1220 700 1220 740 {lab=VSS}
N 1220 740 1140 740 {lab=VSS}
N 1100 580 1080 580 {lab=hld_n}
N 1080 580 1080 640 {lab=hld_n}
N 1080 640 1080 700 {lab=hld_n}
N 1080 700 1100 700 {lab=hld_n}
N 1060 640 1080 640 {lab=hld_n}
N 1140 610 1140 640 {lab=HLDB}
N 1140 640 1140 670 {lab=HLDB}
N 1140 640 1180 640 {lab=HLDB}
N 1420 550 1420 540 {lab=VDD}
N 1420 540 1420 520 {lab=VDD}
N 1420 580 1500 580 {lab=VDD}
N 1500 580 1500 540 {lab=VDD}
N 1500 540 1420 540 {lab=VDD}
N 1420 730 1420 740 {lab=VSS}
N 1420 740 1420 760 {lab=VSS}
N 1420 700 1500 700 {lab=VSS}
N 1500 700 1500 740 {lab=VSS}
N 1500 740 1420 740 {lab=VSS}
N 1380 580 1360 580 {lab=HLDB}
N 1360 580 1360 640 {lab=HLDB}
N 1360 640 1360 700 {lab=HLDB}
N 1360 700 1380 700 {lab=HLDB}
N 1340 640 1360 640 {lab=HLDB}
N 1420 610 1420 640 {lab=HLD}
N 1420 640 1420 670 {lab=HLD}
N 1420 640 1460 640 {lab=HLD}
N 1700 550 1700 540 {lab=VDD}
N 1700 540 1700 520 {lab=VDD}
N 1700 580 1780 580 {lab=VDD}
N 1780 580 1780 540 {lab=VDD}
N 1780 540 1700 540 {lab=VDD}
N 1700 730 1700 740 {lab=VSS}
N 1700 740 1700 760 {lab=VSS}
N 1700 700 1780 700 {lab=VSS}
N 1780 700 1780 740 {lab=VSS}
N 1780 740 1700 740 {lab=VSS}
N 1660 580 1640 580 {lab=HLD}
N 1640 580 1640 640 {lab=HLD}
N 1640 640 1640 700 {lab=HLD}
N 1640 700 1660 700 {lab=HLD}
N 1620 640 1640 640 {lab=HLD}
N 1700 610 1700 640 {lab=hld_d}
N 1700 640 1700 670 {lab=hld_d}
N 1700 640 1740 640 {lab=hld_d}
N 1980 550 1980 540 {lab=VDD}
N 1980 540 1980 520 {lab=VDD}
N 1980 580 2060 580 {lab=VDD}
N 2060 580 2060 540 {lab=VDD}
N 2060 540 1980 540 {lab=VDD}
N 1980 730 1980 740 {lab=VSS}
N 1980 740 1980 760 {lab=VSS}
N 1980 700 2060 700 {lab=VSS}
N 2060 700 2060 740 {lab=VSS}
N 2060 740 1980 740 {lab=VSS}
N 1940 580 1920 580 {lab=hld_d}
N 1920 580 1920 640 {lab=hld_d}
N 1920 640 1920 700 {lab=hld_d}
N 1920 700 1940 700 {lab=hld_d}
N 1900 640 1920 640 {lab=hld_d}
N 1980 610 1980 640 {lab=hld_fb}
N 1980 640 1980 670 {lab=hld_fb}
N 1980 640 2020 640 {lab=hld_fb}
C {devices/iopin.sym} -420 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -420 -100 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -420 -60 0 0 {name=p4 lab=TRK}
C {devices/opin.sym} -420 -20 0 0 {name=p5 lab=TRKB}
C {devices/opin.sym} -420 20 0 0 {name=p6 lab=HLD}
C {devices/opin.sym} -420 60 0 0 {name=p7 lab=HLDB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MN2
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
C {devices/lab_pin.sym} 300 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=clkd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -150 0 0 {name=MP3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MP4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -105 0 1 {name=l10 sig_type=std_logic lab=trk_s}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MN3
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
C {devices/lab_pin.sym} 580 120 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=MN4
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
C {devices/lab_pin.sym} 780 120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -150 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 540 60 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l16 sig_type=std_logic lab=hld_fb}
C {devices/lab_pin.sym} 740 60 0 0 {name=l17 sig_type=std_logic lab=hld_fb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l18 sig_type=std_logic lab=trk_n}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -60 0 0 {name=MP5
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1140 -120 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 60 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1140 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l21 sig_type=std_logic lab=trk_n}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l22 sig_type=std_logic lab=TRKB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MP6
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1420 120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l25 sig_type=std_logic lab=TRKB}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l26 sig_type=std_logic lab=TRK}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -60 0 0 {name=MP7
L=3
W=0.42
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
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 60 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1700 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l29 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l30 sig_type=std_logic lab=trk_d}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -60 0 0 {name=MP8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -120 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 60 0 0 {name=MN8
L=3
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
C {devices/lab_pin.sym} 1980 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l33 sig_type=std_logic lab=trk_d}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l34 sig_type=std_logic lab=trk_fb}
C {sky130_fd_pr/pfet_01v8.sym} 560 490 0 0 {name=MP9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 430 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 580 0 0 {name=MP10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 535 0 1 {name=l36 sig_type=std_logic lab=hld_s}
C {devices/lab_pin.sym} 660 580 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 700 0 0 {name=MN9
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
C {devices/lab_pin.sym} 580 760 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 700 0 0 {name=MN10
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
C {devices/lab_pin.sym} 780 760 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 490 0 0 {name=l40 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 540 700 0 0 {name=l41 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 540 580 0 0 {name=l42 sig_type=std_logic lab=trk_fb}
C {devices/lab_pin.sym} 740 700 0 0 {name=l43 sig_type=std_logic lab=trk_fb}
C {devices/lab_pin.sym} 820 640 0 1 {name=l44 sig_type=std_logic lab=hld_n}
C {sky130_fd_pr/pfet_01v8.sym} 1120 580 0 0 {name=MP11
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1140 520 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 700 0 0 {name=MN11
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
C {devices/lab_pin.sym} 1140 760 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l47 sig_type=std_logic lab=hld_n}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l48 sig_type=std_logic lab=HLDB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 580 0 0 {name=MP12
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1420 520 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MN12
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
C {devices/lab_pin.sym} 1420 760 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 640 0 0 {name=l51 sig_type=std_logic lab=hld_p}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l52 sig_type=std_logic lab=HLD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 580 0 0 {name=MP13
L=3
W=0.42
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
C {devices/lab_pin.sym} 1700 520 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 700 0 0 {name=MN13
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
C {devices/lab_pin.sym} 1700 760 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l55 sig_type=std_logic lab=HLD}
C {devices/lab_pin.sym} 1740 640 0 1 {name=l56 sig_type=std_logic lab=hld_d}
C {sky130_fd_pr/pfet_01v8.sym} 1960 580 0 0 {name=MP14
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 520 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 700 0 0 {name=MN14
L=3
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
C {devices/lab_pin.sym} 1980 760 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l59 sig_type=std_logic lab=hld_d}
C {devices/lab_pin.sym} 2020 640 0 1 {name=l60 sig_type=std_logic lab=hld_fb}
T {clock buffer} -100 -380 0 0 0.4 0.4 {}
T {2:1 for a trip point near
mid-supply, CLK load
about 2 fF} -70 -200 0 0 0.2 0.2 {layer=8}
T {minimum width, light
CLK load} -70 140 0 0 0.2 0.2 {layer=8}
T {as MP1, drives one
NOR input only} 210 -200 0 0 0.2 0.2 {layer=8}
T {minimum width,
light load} 210 140 0 0 0.2 0.2 {layer=8}
T {track NOR} 460 -380 0 0 0.4 0.4 {}
T {series pair at twice the
n width, so the rise is
close to an inverter} 490 -290 0 0 0.2 0.2 {layer=8}
T {as the top one, hld_fb
sits next to the output
because it arrives last} 710 -110 0 0 0.2 0.2 {layer=8}
T {minimum width, it pulls
down one inverter input} 490 140 0 0 0.2 0.2 {layer=8}
T {minimum width, it pulls
down one inverter input} 690 140 0 0 0.2 0.2 {layer=8}
T {output drivers} 1020 -380 0 0 0.4 0.4 {}
T {twice the n width,
symmetric edges} 1050 -200 0 0 0.2 0.2 {layer=8}
T {20 fF with edges of
0.15 to 0.3 ns} 1050 140 0 0 0.2 0.2 {layer=8}
T {as the HLDB driver, both
driven from hld_n through
equal stages} 1330 -200 0 0 0.2 0.2 {layer=8}
T {same as its driver} 1330 140 0 0 0.2 0.2 {layer=8}
T {track to hold delay} 1580 -380 0 0 0.4 0.4 {}
T {long and narrow, its slow
rise sets most of the gap,
L = 3 gives 3.0 ns at ff_hot
and 4.4 ns at ss_cold} 1610 -200 0 0 0.2 0.2 {layer=8}
T {fast reset, outside
the gap} 1610 140 0 0 0.2 0.2 {layer=8}
T {fast reset, outside
the gap} 1890 -200 0 0 0.2 0.2 {layer=8}
T {long gate is the load
of the first stage and
slows the fall here} 1890 140 0 0 0.2 0.2 {layer=8}
T {hold NOR} 460 260 0 0 0.4 0.4 {}
T {series pair at twice the
n width, so the rise is
close to an inverter} 490 350 0 0 0.2 0.2 {layer=8}
T {as the top one, trk_fb
sits next to the output
because it arrives last} 710 530 0 0 0.2 0.2 {layer=8}
T {minimum width, it pulls
down one inverter input} 490 780 0 0 0.2 0.2 {layer=8}
T {minimum width, it pulls
down one inverter input} 690 780 0 0 0.2 0.2 {layer=8}
T {output drivers} 1020 260 0 0 0.4 0.4 {}
T {twice the n width,
symmetric edges} 1050 440 0 0 0.2 0.2 {layer=8}
T {20 fF with edges of
0.15 to 0.3 ns} 1050 780 0 0 0.2 0.2 {layer=8}
T {as the HLDB driver, both
driven from hld_n through
equal stages} 1330 440 0 0 0.2 0.2 {layer=8}
T {same as its driver} 1330 780 0 0 0.2 0.2 {layer=8}
T {hold to track delay} 1580 260 0 0 0.4 0.4 {}
T {long and narrow, its slow
rise sets most of the gap,
L = 3 gives 3.0 ns at ff_hot
and 4.4 ns at ss_cold} 1610 440 0 0 0.2 0.2 {layer=8}
T {fast reset, outside
the gap} 1610 780 0 0 0.2 0.2 {layer=8}
T {fast reset, outside
the gap} 1890 440 0 0 0.2 0.2 {layer=8}
T {long gate is the load
of the first stage and
slows the fall here} 1890 780 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MP15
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l901 sig_type=std_logic lab=hld_n}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l902 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l903 sig_type=std_logic lab=hld_p}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l904 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MN15
L=0.5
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
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l905 sig_type=std_logic lab=hld_n}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l906 sig_type=std_logic lab=hld_p}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l908 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1000 0 0 {name=MDL1
L=0.15
W=1.05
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
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l909 sig_type=std_logic lab=HLD}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l910 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l911 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l912 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1000 0 0 {name=MDL2
L=3
W=0.42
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
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l913 sig_type=std_logic lab=HLDB}
C {devices/lab_pin.sym} 1980 970 0 1 {name=l914 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 1030 0 1 {name=l915 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 1000 0 1 {name=l916 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1120 0 0 {name=MDL3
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
C {devices/lab_pin.sym} 1940 1120 0 0 {name=l917 sig_type=std_logic lab=HLDB}
C {devices/lab_pin.sym} 1980 1090 0 1 {name=l918 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1150 0 1 {name=l919 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1120 0 1 {name=l920 sig_type=std_logic lab=VSS}
T {hold skew} 1330 900 0 0 0.4 0.4 {}
T {slow fall of hld_p delays HLD
so HLDB breaks the tail first} 1430 1150 0 0 0.2 0.2 {layer=8}
T {HLD load match} 1610 900 0 0 0.4 0.4 {}
T {gates of the track-side
steering devices less the
hold-side ones} 1710 1030 0 0 0.2 0.2 {layer=8}
T {HLDB load match} 1890 900 0 0 0.4 0.4 {}
T {as the hold to track
delay stage on HLD} 1990 1150 0 0 0.2 0.2 {layer=8}
