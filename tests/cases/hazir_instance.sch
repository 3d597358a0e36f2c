v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {hazir.sym} 0 0 0 0 {name=xfront}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=coil_p}
C {lab_pin.sym} -100 30 0 0 {name=l2 sig_type=std_logic lab=coil_n}
C {lab_pin.sym} 100 -30 0 1 {name=l3 sig_type=std_logic lab=vdd_implant}
C {lab_pin.sym} 100 30 0 1 {name=l4 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=vss}
