v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=hi}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=wp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2
l=0.2u
w=240u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=hi}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=wn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.3u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=lo}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2
l=0.3u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=lo}
C {lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=sub}
C {hazir_bodysel.sym} 500 0 0 0 {name=XBP1}
C {lab_pin.sym} 440 -20 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 20 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 -20 0 1 {name=l19 sig_type=std_logic lab=hi}
C {lab_pin.sym} 560 20 0 1 {name=l20 sig_type=std_logic lab=wp}
C {hazir_bodysel.sym} 500 200 0 0 {name=XBN1}
C {lab_pin.sym} 440 180 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 220 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 180 0 1 {name=l23 sig_type=std_logic lab=hi}
C {lab_pin.sym} 560 220 0 1 {name=l24 sig_type=std_logic lab=wn}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=inp}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=inn}
C {iopin.sym} -200 -20 0 1 {name=p3 lab=lo}
C {iopin.sym} -200 20 0 1 {name=p4 lab=hi}
C {iopin.sym} -200 60 0 1 {name=p5 lab=sub}
T {pMOS switches: 48 fingers of 5 um at L = 0.2 um. At ss and 0 C the longer pMOS carries more
current at 0.5 V of drive, and at 0.3 um its larger gate-to-body capacitance left the wells
339 mV under their input in the first carrier cycle at 2.0 Vpp.} -200 -220 0 0 0.25 0.25 {}
T {Six body selectors on each well. Stage 3 has the hold capacitor on hi, and in the first
carrier cycles at 2.0 Vpp the selectors' gate drive is still under threshold. With three
selectors a well the drawn cascade left the wells 307 mV under the input at slow_cold.} 440 -220 0 0 0.25 0.25 {}
T {nMOS switches: L = 0.3 um has the lowest threshold of the lengths tried at 0.5 V of drive.
Bodies stay at the substrate, which costs stage 3 about 0.05 V of threshold.} -200 320 0 0 0.25 0.25 {}
C {hazir_bodysel.sym} 700 0 0 0 {name=XBP2}
C {lab_pin.sym} 640 -20 0 0 {name=lxbp2a sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 20 0 0 {name=lxbp2b sig_type=std_logic lab=inn}
C {lab_pin.sym} 760 -20 0 1 {name=lxbp2c sig_type=std_logic lab=hi}
C {lab_pin.sym} 760 20 0 1 {name=lxbp2d sig_type=std_logic lab=wp}
C {hazir_bodysel.sym} 700 200 0 0 {name=XBN2}
C {lab_pin.sym} 640 180 0 0 {name=lxbn2a sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 220 0 0 {name=lxbn2b sig_type=std_logic lab=inp}
C {lab_pin.sym} 760 180 0 1 {name=lxbn2c sig_type=std_logic lab=hi}
C {lab_pin.sym} 760 220 0 1 {name=lxbn2d sig_type=std_logic lab=wn}
C {hazir_bodysel.sym} 900 0 0 0 {name=XBP3}
C {lab_pin.sym} 840 -20 0 0 {name=lxbp3a sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 20 0 0 {name=lxbp3b sig_type=std_logic lab=inn}
C {lab_pin.sym} 960 -20 0 1 {name=lxbp3c sig_type=std_logic lab=hi}
C {lab_pin.sym} 960 20 0 1 {name=lxbp3d sig_type=std_logic lab=wp}
C {hazir_bodysel.sym} 900 200 0 0 {name=XBN3}
C {lab_pin.sym} 840 180 0 0 {name=lxbn3a sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 220 0 0 {name=lxbn3b sig_type=std_logic lab=inp}
C {lab_pin.sym} 960 180 0 1 {name=lxbn3c sig_type=std_logic lab=hi}
C {lab_pin.sym} 960 220 0 1 {name=lxbn3d sig_type=std_logic lab=wn}
C {hazir_bodysel.sym} 1100 0 0 0 {name=XBP4}
C {lab_pin.sym} 1040 -20 0 0 {name=lxbp4a sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 20 0 0 {name=lxbp4b sig_type=std_logic lab=inn}
C {lab_pin.sym} 1160 -20 0 1 {name=lxbp4c sig_type=std_logic lab=hi}
C {lab_pin.sym} 1160 20 0 1 {name=lxbp4d sig_type=std_logic lab=wp}
C {hazir_bodysel.sym} 1100 200 0 0 {name=XBN4}
C {lab_pin.sym} 1040 180 0 0 {name=lxbn4a sig_type=std_logic lab=inn}
C {lab_pin.sym} 1040 220 0 0 {name=lxbn4b sig_type=std_logic lab=inp}
C {lab_pin.sym} 1160 180 0 1 {name=lxbn4c sig_type=std_logic lab=hi}
C {lab_pin.sym} 1160 220 0 1 {name=lxbn4d sig_type=std_logic lab=wn}
C {hazir_bodysel.sym} 1300 0 0 0 {name=XBP5}
C {lab_pin.sym} 1240 -20 0 0 {name=lxbp5a sig_type=std_logic lab=inp}
C {lab_pin.sym} 1240 20 0 0 {name=lxbp5b sig_type=std_logic lab=inn}
C {lab_pin.sym} 1360 -20 0 1 {name=lxbp5c sig_type=std_logic lab=hi}
C {lab_pin.sym} 1360 20 0 1 {name=lxbp5d sig_type=std_logic lab=wp}
C {hazir_bodysel.sym} 1300 200 0 0 {name=XBN5}
C {lab_pin.sym} 1240 180 0 0 {name=lxbn5a sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 220 0 0 {name=lxbn5b sig_type=std_logic lab=inp}
C {lab_pin.sym} 1360 180 0 1 {name=lxbn5c sig_type=std_logic lab=hi}
C {lab_pin.sym} 1360 220 0 1 {name=lxbn5d sig_type=std_logic lab=wn}
C {hazir_bodysel.sym} 1500 0 0 0 {name=XBP6}
C {lab_pin.sym} 1440 -20 0 0 {name=lxbp6a sig_type=std_logic lab=inp}
C {lab_pin.sym} 1440 20 0 0 {name=lxbp6b sig_type=std_logic lab=inn}
C {lab_pin.sym} 1560 -20 0 1 {name=lxbp6c sig_type=std_logic lab=hi}
C {lab_pin.sym} 1560 20 0 1 {name=lxbp6d sig_type=std_logic lab=wp}
C {hazir_bodysel.sym} 1500 200 0 0 {name=XBN6}
C {lab_pin.sym} 1440 180 0 0 {name=lxbn6a sig_type=std_logic lab=inn}
C {lab_pin.sym} 1440 220 0 0 {name=lxbn6b sig_type=std_logic lab=inp}
C {lab_pin.sym} 1560 180 0 1 {name=lxbn6c sig_type=std_logic lab=hi}
C {lab_pin.sym} 1560 220 0 1 {name=lxbn6d sig_type=std_logic lab=wn}
