Shared amplifier open-loop gain with the MDAC1 load, 10 MS/s bias

* neighbouring cells from their schematics
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/cmfb.spice
.include $ROOT/build/netlist/mdac.spice
.include $ROOT/build/netlist/ladder.spice
.include $ROOT/build/netlist/comparator.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice

* 1 Tohm from every node to ground for the switched nodes that float while
* their switches are off
.option klu rshunt=1e12

* supply the circuit and the references
Vdda vdda 0 {vdd}
Vss vss 0 0
Vcm_src vcm_src 0 1.5
Rcm vcm_src vcm 20
Ccm vcm 0 1n
Vrefp_src vrefp_src 0 2.1
Rrefp vrefp_src vrefp 20
Crefp vrefp 0 1n
Vrefn_src vrefn_src 0 0.9
Rrefn vrefn_src vrefn 20
Crefn vrefn 0 1n
Vtarget_src vtarget_src 0 1.5
Rtarget vtarget_src vtarget 20
Ctarget vtarget 0 1n

* hold the range pin low
Vlph lph_src 0 0
Rlph lph_src lph 1k

* one ladder for both flashes
Xladder vss vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder

* hold the input at VCM through 200 ohm a side
Vinp vinp_src 0 1.5
Rinp vinp_src vinp 200
Vinn vinn_src 0 1.5
Rinn vinn_src vinn 200

* decision levels
Vhigh decide_high 0 {vdd}
Vlow decide_low 0 0

* MDAC1 amplifies (q2 high, pair 1, tail 100%)
Vdda_amp vdda_amp 0 {vdd}
Xbias vdda vss lph btail bstage2 bcasc bcmfb bias
Vtail btail itail 0
Vstage2 istage2 bstage2 0
Vcasc bcasc icasc 0
Vcmfb bcmfb icmfb 0
Xamp vdda_amp vss gp gn sn sp outp outn q1 q2 cmi itail istage2 icasc amp
Xcmfb vdda vss outp outn vtarget cmo cq1 cq2 icmfb cmfb

* MDAC1 amplifies onto pair 1, MDAC2 samples the outputs and resets pair 2
Xmdac1 vdda vss vinp vinn xp xn outp outn t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 vrefp vrefn vcm q1 q1e q2 mdac
Xmdac2 vdda vss outp outn sp sn outp outn t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 vrefp vrefn vcm q2 q2e q1 mdac

* next stage on the outputs: FLASH2 resets in q2, FLASH3 holds its decision
Xflash2 vdda vss outp outn q2 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1
+ tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
Xflash3 vdda vss outp outn q1 d3_15 d3_14 d3_13 d3_12 d3_11 d3_10
+ d3_9 d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4

* leave FLASH3 with comparators 1 to 8 fired
* Its clock stays in the evaluate phase, where the operating point leaves each latch
* at its metastable point, so one side of each latch is pulled to vss through 1 kohm.
Bhold1 xflash3.xcomp1.outl vss i = v(xflash3.xcomp1.outl)*1m
Bhold2 xflash3.xcomp2.outl vss i = v(xflash3.xcomp2.outl)*1m
Bhold3 xflash3.xcomp3.outl vss i = v(xflash3.xcomp3.outl)*1m
Bhold4 xflash3.xcomp4.outl vss i = v(xflash3.xcomp4.outl)*1m
Bhold5 xflash3.xcomp5.outl vss i = v(xflash3.xcomp5.outl)*1m
Bhold6 xflash3.xcomp6.outl vss i = v(xflash3.xcomp6.outl)*1m
Bhold7 xflash3.xcomp7.outl vss i = v(xflash3.xcomp7.outl)*1m
Bhold8 xflash3.xcomp8.outl vss i = v(xflash3.xcomp8.outl)*1m
Bhold9 xflash3.xcomp9.outr vss i = v(xflash3.xcomp9.outr)*1m
Bhold10 xflash3.xcomp10.outr vss i = v(xflash3.xcomp10.outr)*1m
Bhold11 xflash3.xcomp11.outr vss i = v(xflash3.xcomp11.outr)*1m
Bhold12 xflash3.xcomp12.outr vss i = v(xflash3.xcomp12.outr)*1m
Bhold13 xflash3.xcomp13.outr vss i = v(xflash3.xcomp13.outr)*1m
Bhold14 xflash3.xcomp14.outr vss i = v(xflash3.xcomp14.outr)*1m
Bhold15 xflash3.xcomp15.outr vss i = v(xflash3.xcomp15.outr)*1m

* estimated output wiring as in gavra_core
Cw_outp outp vss 40f
Cw_outn outn vss 40f

* hold the phases, CMFB clocks in their refresh positions
Vq1 q1s 0 0
Rq1 q1s q1 50
Vq1e q1es 0 0
Rq1e q1es q1e 50
Vq2 q2s 0 {vdd}
Rq2 q2s q2 50
Vq2e q2es 0 {vdd}
Rq2e q2es q2e 50
Vcq1 cq1s 0 0
Rcq1 cq1s cq1 50
Vcq2 cq2s 0 {vdd}
Rcq2 cq2s cq2 50

* hold MDAC1 and MDAC2 at d = 3
Rt1_7 decide_low t1_7 1k
Rt1_6 decide_low t1_6 1k
Rt1_5 decide_low t1_5 1k
Rt1_4 decide_low t1_4 1k
Rt1_3 decide_high t1_3 1k
Rt1_2 decide_high t1_2 1k
Rt1_1 decide_high t1_1 1k
Rt2_7 decide_low t2_7 1k
Rt2_6 decide_low t2_6 1k
Rt2_5 decide_low t2_5 1k
Rt2_4 decide_low t2_4 1k
Rt2_3 decide_high t2_3 1k
Rt2_2 decide_high t2_2 1k
Rt2_1 decide_high t2_1 1k

* add the feedback capacitor DC paths
* 1 Gohm across each Cf, with the output common-mode error in series so that
* the pair sees VCM at DC.
Bcfp xp outp i = (v(xp) - v(outp) + (v(outp) + v(outn))/2 - v(vcm))*1n
Bcfn xn outn i = (v(xn) - v(outn) + (v(outp) + v(outn))/2 - v(vcm))*1n

* set the sensing node through 1 Gohm against VCM minus the loop's nominal
* (node nom of the cmfb cell, as in the clocked circuit)
Bsensep outp cmo i = (v(outp) - v(cmo) - v(vtarget) + v(xcmfb.nom))*1n
Bsensen outn cmo i = (v(outn) - v(cmo) - v(vtarget) + v(xcmfb.nom))*1n

* probe the pair 1 gates differentially
Vprobep xp gn dc 0 ac 0.5
Vproben xn gp dc 0 ac 0.5 180
Vprobecm cmo cmi dc 0

.control
save outp outn gp gn xp xn cmo vtarget i(vdda_amp)

* find the operating point
op
echo "operating point"
let vocm_mv = 1000*((v(outp) + v(outn))/2 - v(vtarget))
let idd_ua = -1e6*i(vdda_amp)
print vocm_mv idd_ua

* read the open-loop gain at 1 Hz
ac dec 10 1 10
let ta = (v(outp) - v(outn))/(v(gp) - v(gn))
let gain_db = db(ta[0])
print gain_db
.endc

.end
