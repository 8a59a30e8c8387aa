v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter up} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p_vddl lab=vddl}
C {iopin.sym} -600 -320 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -280 0 0 {name=p_in lab=in}
C {opin.sym} -600 -240 0 0 {name=p_out lab=out}
T {Input inverter} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {3 x MNI: hv PMOS is weak at 1.2 V} 70 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {drives one pull-down gate} 70 150 0 0 0.15 0.15 {}
T {Cross-coupled stage} 400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPA l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=na}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdda}
T {long L: about a sixth of the pull-down at ss and sf, -40 C} 470 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 820 -30 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=na}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vdda}
T {as MPA} 870 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=na}
C {lab_pin.sym} 420 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l19 lab=in}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
T {gate sees only vddl: wide} 470 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 820 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l23 lab=inb}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=vss}
T {as MNA} 870 150 0 0 0.15 0.15 {}
T {Output inverter} 1200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=out}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=na}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdda}
T {2 x MNO} 1270 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1220 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l31 lab=na}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vss}
T {drives the range switch gates in bias} 1270 150 0 0 0.15 0.15 {}
