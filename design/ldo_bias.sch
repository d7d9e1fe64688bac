v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ldo_bias.sch    bias mirrors, adaptive mirror, reference filter
----------------------------------------------------------------} -400 -300 0 0 0.2 0.2 {}
T {MOS junction areas are left to the kit's model, which computes them from w and ng.} -400 -220 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -30 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -400 0 0 0 {name=p5 lab=vref_f}
C {devices/iopin.sym} -400 30 0 0 {name=p6 lab=sense}
C {devices/opin.sym} -400 60 0 0 {name=p7 lab=pbias}
C {devices/opin.sym} -400 90 0 0 {name=p8 lab=vcasn}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=padapt}
T {bias mirrors} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 uA diode, long L for matching} 60 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {2 uA into the pbias diode} 360 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MB2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vin}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vin}
T {pbias diode, 2 uA; unit for the PMOS sources} 660 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MB3
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vin}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vcasn}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vin}
T {2 uA into the vcasn diode} 960 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MB4
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vcasn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vcasn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {W/L 1/8: vcasn near 1.2 V, so the wide-swing cascodes keep 0.4 V on their lower devices} 1260 20 0 0 0.15 0.15 {}
T {adaptive mirror} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=sense}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=sense}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {sense diode, 10 uA at 5 mA; unit for the adaptive NMOS} 60 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MA1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l25 lab=padapt}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 lab=sense}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
T {copies the sense current to padapt} 360 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MA2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l29 lab=vin}
C {devices/lab_pin.sym} 580 400 0 0 {name=l30 lab=padapt}
C {devices/lab_pin.sym} 620 430 0 1 {name=l31 lab=padapt}
C {devices/lab_pin.sym} 620 400 0 1 {name=l32 lab=vin}
T {padapt diode; unit for the adaptive PMOS} 660 420 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 400 0 0 {name=C_wire_sense
m=1
value=50f}
C {devices/lab_pin.sym} 900 370 0 1 {name=l33 lab=sense}
C {devices/lab_pin.sym} 900 430 0 1 {name=l34 lab=vss}
T {wire estimate: sense line from the pass device, about 300 um} 940 420 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 400 0 0 {name=C_wire_pbias
m=1
value=30f}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l35 lab=pbias}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l36 lab=vin}
T {wire estimate: pbias to both stages, about 200 um} 1240 420 0 0 0.15 0.15 {}
T {reference filter} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RF
w=1u
l=162u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 770 0 1 {name=l37 lab=vref}
C {devices/lab_pin.sym} 0 830 0 1 {name=l38 lab=vref_f}
T {240 kohm: with 10 kohm of source, 5 us against Cf at tt} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CF1
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l39 lab=vref_f}
C {devices/lab_pin.sym} 300 830 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CF2
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l41 lab=vref_f}
C {devices/lab_pin.sym} 500 830 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CF3
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 1 {name=l43 lab=vref_f}
C {devices/lab_pin.sym} 700 830 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CF4
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l45 lab=vref_f}
C {devices/lab_pin.sym} 900 830 0 1 {name=l46 lab=vss}
T {Cf 20 pF in four 5 pF units} 940 820 0 0 0.15 0.15 {}
T {reference filter clamp} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MD1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l47 lab=vin}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l48 lab=det}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l49 lab=det}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l50 lab=vin}
T {det sits one Vsg below vin} 60 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MD2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l51 lab=det}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l52 lab=ibias}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l54 lab=vss}
T {0.5 uA through the det diode} 360 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MD3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l55 lab=clr}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l56 lab=det}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l58 lab=vss}
T {releases the clamp once vin passes Vsg plus Vth, about 1.5 V at tt} 660 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MD4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l59 lab=vin}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l60 lab=pbias}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l61 lab=clr}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l62 lab=vin}
T {0.5 uA pull-up of clr, easily overcome by MD3} 960 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MCLR
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l63 lab=vref_f}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l64 lab=clr}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l66 lab=vss}
T {empties Cf while vin rises through 0.7 to 1.5 V, so every power-up starts its soft start from 0 V, even with vref already up} 1260 1220 0 0 0.15 0.15 {}
