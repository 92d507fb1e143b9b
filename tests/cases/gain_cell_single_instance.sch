v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kept copy of the gain cell schematic as generated before each transistor was split into one device per finger. The cell comparison test must fail on it.} -380 -330 0 0 0.3 0.3 {}
T {Cascode gain cell. Device sizes come from the sizing record.} -380 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=G}
C {iopin.sym} -340 -190 0 0 {name=p2 lab=D}
C {iopin.sym} -340 -160 0 0 {name=p3 lab=VG2}
C {iopin.sym} -340 -130 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2
l=0.45u
w=400u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1
l=0.13u
w=200u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} -150 100 0 0 {name=R1
w=5e-6
l=1e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -150 -50 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 70 0 0 {name=l9 sig_type=std_logic lab=G}
C {lab_pin.sym} -150 130 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} -150 -80 0 0 {name=l11 sig_type=std_logic lab=VG2}
C {lab_pin.sym} -150 -20 0 0 {name=l12 sig_type=std_logic lab=VSS}
