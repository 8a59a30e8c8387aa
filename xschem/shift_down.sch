v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter down} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p_vddl lab=vddl}
C {iopin.sym} -600 -320 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -280 0 0 {name=p_in lab=in}
C {opin.sym} -600 -240 0 0 {name=p_out lab=out}
T {vdda is not used here. It keeps the port list of shift_up} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {3 x the NMOS: hv PMOS is weak at 1.2 V} 70 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {minimum L, gate takes 0..vdda} 70 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=vddl}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vddl}
T {edges near 0.3 ns into 10 fF at tt} 370 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=out}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
T {minimum L} 370 150 0 0 0.15 0.15 {}
