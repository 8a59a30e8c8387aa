v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p_refp lab=refp}
C {ipin.sym} -400 -200 0 0 {name=p_refn lab=refn}
C {opin.sym} -400 -160 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -120 0 0 {name=p_outn lab=outn}
T {Differential difference pair} 0 -480 0 0 0.4 0.4 {}
T {Drains are crossed so that outp rises when inp - inn exceeds refp - refn.} 0 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rloadp w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=outp}
T {71 kohm (0.5 u x 5 x 27 u): gain 5, outputs near 2.6 V} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=Rloadn w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 900 -230 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 900 -170 0 1 {name=l4 lab=outn}
T {71 kohm (0.5 u x 5 x 27 u): gain 5, outputs near 2.6 V} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=Minn l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {W/L = 20 u / 1 u: 2.2 mV Vth sigma per pair at 20 um2, L = 1 u against L mismatch} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mrefp l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=refp}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
T {W/L = 20 u / 1 u: 2.2 mV Vth sigma per pair at 20 um2, L = 1 u against L mismatch} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=Minp l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 920 130 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 880 100 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=vss}
T {W/L = 20 u / 1 u: 2.2 mV Vth sigma per pair at 20 um2, L = 1 u against L mismatch} 960 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=Mrefn l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 920 270 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 880 240 0 0 {name=l19 lab=refn}
C {lab_pin.sym} 920 240 0 1 {name=l20 lab=vss}
T {W/L = 20 u / 1 u: 2.2 mV Vth sigma per pair at 20 um2, L = 1 u against L mismatch} 960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 440 0 0 {name=Rtail w=0.5e-6 l=20.7e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 450 410 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 450 470 0 1 {name=l22 lab=vss}
T {55 kohm (0.5 u x 5 x 20.7 u): 20 uA, 66 uW at the outermost taps} 510 430 0 0 0.2 0.2 {}
C {capa.sym} 1800 100 0 0 {name=Cw_outp m=1 value=5f}
C {lab_pin.sym} 1800 70 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1800 130 0 1 {name=l24 lab=vss}
T {estimate: 50 um of Metal2 to the comparator} 1740 145 0 0 0.15 0.15 {}
C {capa.sym} 2200 100 0 0 {name=Cw_outn m=1 value=5f}
C {lab_pin.sym} 2200 70 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 2200 130 0 1 {name=l26 lab=vss}
T {estimate: 50 um of Metal2 to the comparator} 2140 145 0 0 0.15 0.15 {}
