v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -400 -960 0 0 0.5 0.5 {}
C {iopin.sym} -400 -800 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -760 0 0 {name=p_vrefp lab=vrefp}
C {iopin.sym} -400 -720 0 0 {name=p_vrefn lab=vrefn}
C {iopin.sym} -400 -680 0 0 {name=p_tap15 lab=tap15}
C {iopin.sym} -400 -640 0 0 {name=p_tap14 lab=tap14}
C {iopin.sym} -400 -600 0 0 {name=p_tap13 lab=tap13}
C {iopin.sym} -400 -560 0 0 {name=p_tap12 lab=tap12}
C {iopin.sym} -400 -520 0 0 {name=p_tap11 lab=tap11}
C {iopin.sym} -400 -480 0 0 {name=p_tap10 lab=tap10}
C {iopin.sym} -400 -440 0 0 {name=p_tap9 lab=tap9}
C {iopin.sym} -400 -400 0 0 {name=p_tap8 lab=tap8}
C {iopin.sym} -400 -360 0 0 {name=p_tap7 lab=tap7}
C {iopin.sym} -400 -320 0 0 {name=p_tap6 lab=tap6}
C {iopin.sym} -400 -280 0 0 {name=p_tap5 lab=tap5}
C {iopin.sym} -400 -240 0 0 {name=p_tap4 lab=tap4}
C {iopin.sym} -400 -200 0 0 {name=p_tap3 lab=tap3}
C {iopin.sym} -400 -160 0 0 {name=p_tap2 lab=tap2}
C {iopin.sym} -400 -120 0 0 {name=p_tap1 lab=tap1}
T {16 equal rppd segments from vrefn to vrefp} 0 -900 0 0 0.4 0.4 {}
T {Each tap holds 1.95 pF to vss, because the comparators of FLASH1 and FLASH3} 600 -900 0 0 0.25 0.25 {}
T {draw gate charge from the taps as they start to evaluate.} 600 -870 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=Rseg1 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l1 lab=tap1}
C {lab_pin.sym} 0 730 0 1 {name=l2 lab=vrefn}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rseg2 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l3 lab=tap2}
C {lab_pin.sym} 0 630 0 1 {name=l4 lab=tap1}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=Rseg3 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l5 lab=tap3}
C {lab_pin.sym} 0 530 0 1 {name=l6 lab=tap2}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rseg4 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l7 lab=tap4}
C {lab_pin.sym} 0 430 0 1 {name=l8 lab=tap3}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rseg5 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l9 lab=tap5}
C {lab_pin.sym} 0 330 0 1 {name=l10 lab=tap4}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rseg6 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l11 lab=tap6}
C {lab_pin.sym} 0 230 0 1 {name=l12 lab=tap5}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rseg7 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l13 lab=tap7}
C {lab_pin.sym} 0 130 0 1 {name=l14 lab=tap6}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rseg8 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l15 lab=tap8}
C {lab_pin.sym} 0 30 0 1 {name=l16 lab=tap7}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rseg9 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l17 lab=tap9}
C {lab_pin.sym} 0 -70 0 1 {name=l18 lab=tap8}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rseg10 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l19 lab=tap10}
C {lab_pin.sym} 0 -170 0 1 {name=l20 lab=tap9}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=Rseg11 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l21 lab=tap11}
C {lab_pin.sym} 0 -270 0 1 {name=l22 lab=tap10}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=Rseg12 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l23 lab=tap12}
C {lab_pin.sym} 0 -370 0 1 {name=l24 lab=tap11}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=Rseg13 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 1 {name=l25 lab=tap13}
C {lab_pin.sym} 0 -470 0 1 {name=l26 lab=tap12}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=Rseg14 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l27 lab=tap14}
C {lab_pin.sym} 0 -570 0 1 {name=l28 lab=tap13}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=Rseg15 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l29 lab=tap15}
C {lab_pin.sym} 0 -670 0 1 {name=l30 lab=tap14}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=Rseg16 w=4e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l31 lab=vrefp}
C {lab_pin.sym} 0 -770 0 1 {name=l32 lab=tap15}
T {W/L = 4 u / 2.8 u: 199 ohm, 372 uA} 60 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 650 0 0 {name=Cdec1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 620 0 1 {name=l33 lab=tap1}
C {lab_pin.sym} 600 680 0 1 {name=l34 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 550 0 0 {name=Cdec2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 520 0 1 {name=l35 lab=tap2}
C {lab_pin.sym} 600 580 0 1 {name=l36 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=Cdec3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l37 lab=tap3}
C {lab_pin.sym} 600 480 0 1 {name=l38 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 350 0 0 {name=Cdec4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 1 {name=l39 lab=tap4}
C {lab_pin.sym} 600 380 0 1 {name=l40 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=Cdec5 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l41 lab=tap5}
C {lab_pin.sym} 600 280 0 1 {name=l42 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=Cdec6 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l43 lab=tap6}
C {lab_pin.sym} 600 180 0 1 {name=l44 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=Cdec7 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 20 0 1 {name=l45 lab=tap7}
C {lab_pin.sym} 600 80 0 1 {name=l46 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -50 0 0 {name=Cdec8 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l47 lab=tap8}
C {lab_pin.sym} 600 -20 0 1 {name=l48 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=Cdec9 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 1 {name=l49 lab=tap9}
C {lab_pin.sym} 600 -120 0 1 {name=l50 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=Cdec10 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l51 lab=tap10}
C {lab_pin.sym} 600 -220 0 1 {name=l52 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -350 0 0 {name=Cdec11 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -380 0 1 {name=l53 lab=tap11}
C {lab_pin.sym} 600 -320 0 1 {name=l54 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -450 0 0 {name=Cdec12 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -480 0 1 {name=l55 lab=tap12}
C {lab_pin.sym} 600 -420 0 1 {name=l56 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -550 0 0 {name=Cdec13 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -580 0 1 {name=l57 lab=tap13}
C {lab_pin.sym} 600 -520 0 1 {name=l58 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -650 0 0 {name=Cdec14 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -680 0 1 {name=l59 lab=tap14}
C {lab_pin.sym} 600 -620 0 1 {name=l60 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -750 0 0 {name=Cdec15 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -780 0 1 {name=l61 lab=tap15}
C {lab_pin.sym} 600 -720 0 1 {name=l62 lab=vss}
T {36 u x 36 u: 1.95 pF against kickback} 660 -760 0 0 0.2 0.2 {}
