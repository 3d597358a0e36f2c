v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input side, gated from the opposite input} -140 -140 0 0 0.3 0.3 {}
T {output side, gated from its own input} 80 -140 0 0 0.3 0.3 {}
T {Minimum-width devices: they only charge the well capacitance, and wider input-side
devices shuttle that charge every cycle, which cost 17 mV of vout at slow_cold.} -140 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -50 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -50 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -80 0 0 {name=p1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -50 0 1 {name=p2 sig_type=std_logic lab=well}
C {lab_pin.sym} -60 -50 0 0 {name=p3 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 -20 0 1 {name=p4 sig_type=std_logic lab=well}
C {lab_pin.sym} 160 -80 0 0 {name=p5 sig_type=std_logic lab=hi}
C {lab_pin.sym} 160 -50 0 1 {name=p6 sig_type=std_logic lab=well}
C {lab_pin.sym} 120 -50 0 0 {name=p7 sig_type=std_logic lab=x}
C {lab_pin.sym} 160 -20 0 1 {name=p8 sig_type=std_logic lab=well}
C {iopin.sym} -60 -30 0 1 {name=p9 lab=x}
C {iopin.sym} -60 30 0 1 {name=p10 lab=xb}
C {iopin.sym} 120 -30 0 1 {name=p11 lab=hi}
C {iopin.sym} 120 30 0 1 {name=p12 lab=well}
