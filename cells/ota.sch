v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -60 -140 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB2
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
model=pfet_01v8_lvt
spiceprefix=X
}
N -60 0 -20 0 {lab=vbp}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=vbp}
N 20 -30 80 -30 {lab=vdd}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 0 80 0 {lab=vdd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 30 80 30 {lab=vbp}
C {devices/lab_pin.sym} 80 30 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MB3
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
model=pfet_01v8_lvt
spiceprefix=X
}
N -60 160 -20 160 {lab=vbp}
C {devices/lab_pin.sym} -60 160 0 0 {name=l5 sig_type=std_logic lab=vbp}
N 20 130 80 130 {lab=vdd}
C {devices/lab_pin.sym} 80 130 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 160 80 160 {lab=vdd}
C {devices/lab_pin.sym} 80 160 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 20 190 80 190 {lab=vbnc}
C {devices/lab_pin.sym} 80 190 0 1 {name=l8 sig_type=std_logic lab=vbnc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MB6
L=8
W=0.5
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
N -60 320 -20 320 {lab=vbpc}
C {devices/lab_pin.sym} -60 320 0 0 {name=l9 sig_type=std_logic lab=vbpc}
N 20 290 80 290 {lab=vdd}
C {devices/lab_pin.sym} 80 290 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 20 320 80 320 {lab=vdd}
C {devices/lab_pin.sym} 80 320 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 20 350 80 350 {lab=vbpc}
C {devices/lab_pin.sym} 80 350 0 1 {name=l12 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MB0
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
model=nfet_01v8_lvt
spiceprefix=X
}
N -60 480 -20 480 {lab=ibias}
C {devices/lab_pin.sym} -60 480 0 0 {name=l13 sig_type=std_logic lab=ibias}
N 20 450 80 450 {lab=ibias}
C {devices/lab_pin.sym} 80 450 0 1 {name=l14 sig_type=std_logic lab=ibias}
N 20 480 80 480 {lab=vss}
C {devices/lab_pin.sym} 80 480 0 1 {name=l15 sig_type=std_logic lab=vss}
N 20 510 80 510 {lab=vss}
C {devices/lab_pin.sym} 80 510 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MB1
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
model=nfet_01v8_lvt
spiceprefix=X
}
N -60 640 -20 640 {lab=ibias}
C {devices/lab_pin.sym} -60 640 0 0 {name=l17 sig_type=std_logic lab=ibias}
N 20 610 80 610 {lab=vbp}
C {devices/lab_pin.sym} 80 610 0 1 {name=l18 sig_type=std_logic lab=vbp}
N 20 640 80 640 {lab=vss}
C {devices/lab_pin.sym} 80 640 0 1 {name=l19 sig_type=std_logic lab=vss}
N 20 670 80 670 {lab=vss}
C {devices/lab_pin.sym} 80 670 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MB4
L=8
W=0.5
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
N -60 800 -20 800 {lab=vbnc}
C {devices/lab_pin.sym} -60 800 0 0 {name=l21 sig_type=std_logic lab=vbnc}
N 20 770 80 770 {lab=vbnc}
C {devices/lab_pin.sym} 80 770 0 1 {name=l22 sig_type=std_logic lab=vbnc}
N 20 800 80 800 {lab=vss}
C {devices/lab_pin.sym} 80 800 0 1 {name=l23 sig_type=std_logic lab=vss}
N 20 830 80 830 {lab=vss}
C {devices/lab_pin.sym} 80 830 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MB5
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
model=nfet_01v8_lvt
spiceprefix=X
}
N -60 960 -20 960 {lab=ibias}
C {devices/lab_pin.sym} -60 960 0 0 {name=l25 sig_type=std_logic lab=ibias}
N 20 930 80 930 {lab=vbpc}
C {devices/lab_pin.sym} 80 930 0 1 {name=l26 sig_type=std_logic lab=vbpc}
N 20 960 80 960 {lab=vss}
C {devices/lab_pin.sym} 80 960 0 1 {name=l27 sig_type=std_logic lab=vss}
N 20 990 80 990 {lab=vss}
C {devices/lab_pin.sym} 80 990 0 1 {name=l28 sig_type=std_logic lab=vss}
T {level shift A} 360 -140 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M5
L=0.5
W=3.5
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
N 360 0 400 0 {lab=inn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l29 sig_type=std_logic lab=inn}
N 440 -30 500 -30 {lab=vdd}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 440 0 500 0 {lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l31 sig_type=std_logic lab=vss}
N 440 30 500 30 {lab=lsa}
C {devices/lab_pin.sym} 500 30 0 1 {name=l32 sig_type=std_logic lab=lsa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 160 0 0 {name=M8
L=1
W=2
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
N 360 160 400 160 {lab=gpa}
C {devices/lab_pin.sym} 360 160 0 0 {name=l33 sig_type=std_logic lab=gpa}
N 440 130 500 130 {lab=lsa}
C {devices/lab_pin.sym} 500 130 0 1 {name=l34 sig_type=std_logic lab=lsa}
N 440 160 500 160 {lab=lsa}
C {devices/lab_pin.sym} 500 160 0 1 {name=l35 sig_type=std_logic lab=lsa}
N 440 190 500 190 {lab=gpa}
C {devices/lab_pin.sym} 500 190 0 1 {name=l36 sig_type=std_logic lab=gpa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=MB7
L=2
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
N 360 320 400 320 {lab=ibias}
C {devices/lab_pin.sym} 360 320 0 0 {name=l37 sig_type=std_logic lab=ibias}
N 440 290 500 290 {lab=gpa}
C {devices/lab_pin.sym} 500 290 0 1 {name=l38 sig_type=std_logic lab=gpa}
N 440 320 500 320 {lab=vss}
C {devices/lab_pin.sym} 500 320 0 1 {name=l39 sig_type=std_logic lab=vss}
N 440 350 500 350 {lab=vss}
C {devices/lab_pin.sym} 500 350 0 1 {name=l40 sig_type=std_logic lab=vss}
T {path A} 780 -140 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MPA
L=1
W=32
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
N 780 0 820 0 {lab=pda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l41 sig_type=std_logic lab=pda}
N 860 -30 920 -30 {lab=vdd}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 860 0 920 0 {lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 860 30 920 30 {lab=pda}
C {devices/lab_pin.sym} 920 30 0 1 {name=l44 sig_type=std_logic lab=pda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 160 0 0 {name=M1
L=0.5
W=14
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
N 780 160 820 160 {lab=inp}
C {devices/lab_pin.sym} 780 160 0 0 {name=l45 sig_type=std_logic lab=inp}
N 860 130 920 130 {lab=pda}
C {devices/lab_pin.sym} 920 130 0 1 {name=l46 sig_type=std_logic lab=pda}
N 860 160 920 160 {lab=vss}
C {devices/lab_pin.sym} 920 160 0 1 {name=l47 sig_type=std_logic lab=vss}
N 860 190 920 190 {lab=sa}
C {devices/lab_pin.sym} 920 190 0 1 {name=l48 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 320 0 0 {name=M4
L=1
W=8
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
N 780 320 820 320 {lab=gpa}
C {devices/lab_pin.sym} 780 320 0 0 {name=l49 sig_type=std_logic lab=gpa}
N 860 290 920 290 {lab=sa}
C {devices/lab_pin.sym} 920 290 0 1 {name=l50 sig_type=std_logic lab=sa}
N 860 320 920 320 {lab=sa}
C {devices/lab_pin.sym} 920 320 0 1 {name=l51 sig_type=std_logic lab=sa}
N 860 350 920 350 {lab=nda}
C {devices/lab_pin.sym} 920 350 0 1 {name=l52 sig_type=std_logic lab=nda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 480 0 0 {name=MNA
L=2
W=8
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
N 780 480 820 480 {lab=nda}
C {devices/lab_pin.sym} 780 480 0 0 {name=l53 sig_type=std_logic lab=nda}
N 860 450 920 450 {lab=nda}
C {devices/lab_pin.sym} 920 450 0 1 {name=l54 sig_type=std_logic lab=nda}
N 860 480 920 480 {lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=l55 sig_type=std_logic lab=vss}
N 860 510 920 510 {lab=vss}
C {devices/lab_pin.sym} 920 510 0 1 {name=l56 sig_type=std_logic lab=vss}
T {path B} 1200 -140 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPB
L=1
W=32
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
N 1200 0 1240 0 {lab=pdb}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l57 sig_type=std_logic lab=pdb}
N 1280 -30 1340 -30 {lab=vdd}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 1280 0 1340 0 {lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1280 30 1340 30 {lab=pdb}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l60 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 160 0 0 {name=M2
L=0.5
W=14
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
N 1200 160 1240 160 {lab=inn}
C {devices/lab_pin.sym} 1200 160 0 0 {name=l61 sig_type=std_logic lab=inn}
N 1280 130 1340 130 {lab=pdb}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l62 sig_type=std_logic lab=pdb}
N 1280 160 1340 160 {lab=vss}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1280 190 1340 190 {lab=sb}
C {devices/lab_pin.sym} 1340 190 0 1 {name=l64 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 320 0 0 {name=M3
L=1
W=8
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
N 1200 320 1240 320 {lab=gpb}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l65 sig_type=std_logic lab=gpb}
N 1280 290 1340 290 {lab=sb}
C {devices/lab_pin.sym} 1340 290 0 1 {name=l66 sig_type=std_logic lab=sb}
N 1280 320 1340 320 {lab=sb}
C {devices/lab_pin.sym} 1340 320 0 1 {name=l67 sig_type=std_logic lab=sb}
N 1280 350 1340 350 {lab=ndb}
C {devices/lab_pin.sym} 1340 350 0 1 {name=l68 sig_type=std_logic lab=ndb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 480 0 0 {name=MNB
L=2
W=8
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
N 1200 480 1240 480 {lab=ndb}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l69 sig_type=std_logic lab=ndb}
N 1280 450 1340 450 {lab=ndb}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l70 sig_type=std_logic lab=ndb}
N 1280 480 1340 480 {lab=vss}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1280 510 1340 510 {lab=vss}
C {devices/lab_pin.sym} 1340 510 0 1 {name=l72 sig_type=std_logic lab=vss}
T {level shift B} 1620 -140 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M6
L=0.5
W=3.5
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
N 1620 0 1660 0 {lab=inp}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l73 sig_type=std_logic lab=inp}
N 1700 -30 1760 -30 {lab=vdd}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 1700 0 1760 0 {lab=vss}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1700 30 1760 30 {lab=lsb}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l76 sig_type=std_logic lab=lsb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 160 0 0 {name=M7
L=1
W=2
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
N 1620 160 1660 160 {lab=gpb}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l77 sig_type=std_logic lab=gpb}
N 1700 130 1760 130 {lab=lsb}
C {devices/lab_pin.sym} 1760 130 0 1 {name=l78 sig_type=std_logic lab=lsb}
N 1700 160 1760 160 {lab=lsb}
C {devices/lab_pin.sym} 1760 160 0 1 {name=l79 sig_type=std_logic lab=lsb}
N 1700 190 1760 190 {lab=gpb}
C {devices/lab_pin.sym} 1760 190 0 1 {name=l80 sig_type=std_logic lab=gpb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 320 0 0 {name=MB8
L=2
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
N 1620 320 1660 320 {lab=ibias}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l81 sig_type=std_logic lab=ibias}
N 1700 290 1760 290 {lab=gpb}
C {devices/lab_pin.sym} 1760 290 0 1 {name=l82 sig_type=std_logic lab=gpb}
N 1700 320 1760 320 {lab=vss}
C {devices/lab_pin.sym} 1760 320 0 1 {name=l83 sig_type=std_logic lab=vss}
N 1700 350 1760 350 {lab=vss}
C {devices/lab_pin.sym} 1760 350 0 1 {name=l84 sig_type=std_logic lab=vss}
T {output outp} 2040 -140 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MPOP
L=1
W=32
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
N 2040 0 2080 0 {lab=pda}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l85 sig_type=std_logic lab=pda}
N 2120 -30 2180 -30 {lab=vdd}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l86 sig_type=std_logic lab=vdd}
N 2120 0 2180 0 {lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 2120 30 2180 30 {lab=xp}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l88 sig_type=std_logic lab=xp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 160 0 0 {name=MPFP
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 2040 160 2080 160 {lab=vbp}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l89 sig_type=std_logic lab=vbp}
N 2120 130 2180 130 {lab=vdd}
C {devices/lab_pin.sym} 2180 130 0 1 {name=l90 sig_type=std_logic lab=vdd}
N 2120 160 2180 160 {lab=vdd}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 2120 190 2180 190 {lab=xp}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l92 sig_type=std_logic lab=xp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=MPCP
L=1.5
W=16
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
N 2040 320 2080 320 {lab=vbpc}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l93 sig_type=std_logic lab=vbpc}
N 2120 290 2180 290 {lab=xp}
C {devices/lab_pin.sym} 2180 290 0 1 {name=l94 sig_type=std_logic lab=xp}
N 2120 320 2180 320 {lab=vdd}
C {devices/lab_pin.sym} 2180 320 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 2120 350 2180 350 {lab=outp}
C {devices/lab_pin.sym} 2180 350 0 1 {name=l96 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 480 0 0 {name=MNCP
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
N 2040 480 2080 480 {lab=vbnc}
C {devices/lab_pin.sym} 2040 480 0 0 {name=l97 sig_type=std_logic lab=vbnc}
N 2120 450 2180 450 {lab=outp}
C {devices/lab_pin.sym} 2180 450 0 1 {name=l98 sig_type=std_logic lab=outp}
N 2120 480 2180 480 {lab=vss}
C {devices/lab_pin.sym} 2180 480 0 1 {name=l99 sig_type=std_logic lab=vss}
N 2120 510 2180 510 {lab=yp}
C {devices/lab_pin.sym} 2180 510 0 1 {name=l100 sig_type=std_logic lab=yp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 640 0 0 {name=MNOP
L=2
W=8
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
N 2040 640 2080 640 {lab=ndb}
C {devices/lab_pin.sym} 2040 640 0 0 {name=l101 sig_type=std_logic lab=ndb}
N 2120 610 2180 610 {lab=yp}
C {devices/lab_pin.sym} 2180 610 0 1 {name=l102 sig_type=std_logic lab=yp}
N 2120 640 2180 640 {lab=vss}
C {devices/lab_pin.sym} 2180 640 0 1 {name=l103 sig_type=std_logic lab=vss}
N 2120 670 2180 670 {lab=vss}
C {devices/lab_pin.sym} 2180 670 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 800 0 0 {name=MNFP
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 2040 800 2080 800 {lab=vcmfb}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l105 sig_type=std_logic lab=vcmfb}
N 2120 770 2180 770 {lab=yp}
C {devices/lab_pin.sym} 2180 770 0 1 {name=l106 sig_type=std_logic lab=yp}
N 2120 800 2180 800 {lab=vss}
C {devices/lab_pin.sym} 2180 800 0 1 {name=l107 sig_type=std_logic lab=vss}
N 2120 830 2180 830 {lab=vss}
C {devices/lab_pin.sym} 2180 830 0 1 {name=l108 sig_type=std_logic lab=vss}
T {output outn} 2460 -140 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 0 {name=MPON
L=1
W=32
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
N 2460 0 2500 0 {lab=pdb}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l109 sig_type=std_logic lab=pdb}
N 2540 -30 2600 -30 {lab=vdd}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l110 sig_type=std_logic lab=vdd}
N 2540 0 2600 0 {lab=vdd}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 2540 30 2600 30 {lab=xn}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l112 sig_type=std_logic lab=xn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 160 0 0 {name=MPFN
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 2460 160 2500 160 {lab=vbp}
C {devices/lab_pin.sym} 2460 160 0 0 {name=l113 sig_type=std_logic lab=vbp}
N 2540 130 2600 130 {lab=vdd}
C {devices/lab_pin.sym} 2600 130 0 1 {name=l114 sig_type=std_logic lab=vdd}
N 2540 160 2600 160 {lab=vdd}
C {devices/lab_pin.sym} 2600 160 0 1 {name=l115 sig_type=std_logic lab=vdd}
N 2540 190 2600 190 {lab=xn}
C {devices/lab_pin.sym} 2600 190 0 1 {name=l116 sig_type=std_logic lab=xn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 320 0 0 {name=MPCN
L=1.5
W=16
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
N 2460 320 2500 320 {lab=vbpc}
C {devices/lab_pin.sym} 2460 320 0 0 {name=l117 sig_type=std_logic lab=vbpc}
N 2540 290 2600 290 {lab=xn}
C {devices/lab_pin.sym} 2600 290 0 1 {name=l118 sig_type=std_logic lab=xn}
N 2540 320 2600 320 {lab=vdd}
C {devices/lab_pin.sym} 2600 320 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 2540 350 2600 350 {lab=outn}
C {devices/lab_pin.sym} 2600 350 0 1 {name=l120 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 480 0 0 {name=MNCN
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
N 2460 480 2500 480 {lab=vbnc}
C {devices/lab_pin.sym} 2460 480 0 0 {name=l121 sig_type=std_logic lab=vbnc}
N 2540 450 2600 450 {lab=outn}
C {devices/lab_pin.sym} 2600 450 0 1 {name=l122 sig_type=std_logic lab=outn}
N 2540 480 2600 480 {lab=vss}
C {devices/lab_pin.sym} 2600 480 0 1 {name=l123 sig_type=std_logic lab=vss}
N 2540 510 2600 510 {lab=yn}
C {devices/lab_pin.sym} 2600 510 0 1 {name=l124 sig_type=std_logic lab=yn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 640 0 0 {name=MNON
L=2
W=8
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
N 2460 640 2500 640 {lab=nda}
C {devices/lab_pin.sym} 2460 640 0 0 {name=l125 sig_type=std_logic lab=nda}
N 2540 610 2600 610 {lab=yn}
C {devices/lab_pin.sym} 2600 610 0 1 {name=l126 sig_type=std_logic lab=yn}
N 2540 640 2600 640 {lab=vss}
C {devices/lab_pin.sym} 2600 640 0 1 {name=l127 sig_type=std_logic lab=vss}
N 2540 670 2600 670 {lab=vss}
C {devices/lab_pin.sym} 2600 670 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 800 0 0 {name=MNFN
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 2460 800 2500 800 {lab=vcmfb}
C {devices/lab_pin.sym} 2460 800 0 0 {name=l129 sig_type=std_logic lab=vcmfb}
N 2540 770 2600 770 {lab=yn}
C {devices/lab_pin.sym} 2600 770 0 1 {name=l130 sig_type=std_logic lab=yn}
N 2540 800 2600 800 {lab=vss}
C {devices/lab_pin.sym} 2600 800 0 1 {name=l131 sig_type=std_logic lab=vss}
N 2540 830 2600 830 {lab=vss}
C {devices/lab_pin.sym} 2600 830 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} 2900 0 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} 2900 40 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p_vcmfb lab=vcmfb}
C {devices/ipin.sym} -400 120 0 0 {name=p_ibias lab=ibias}
C {devices/iopin.sym} 2900 80 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 2900 120 0 0 {name=p_vss lab=vss}
T {ota: fully differential class-A/B OTA, cross-coupled input stage (from cells/ota.spice)} -400 -260 0 0 0.6 0.6 {}
