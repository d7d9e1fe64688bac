v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ldo_stage1.sch    folded-cascode first stage, PMOS input
----------------------------------------------------------------} -400 -300 0 0 0.2 0.2 {}
T {MOS junction areas are left to the kit's model, which computes them from w and ng.} -400 -220 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=vfb}
C {devices/ipin.sym} -400 -30 0 0 {name=p4 lab=vref_f}
C {devices/opin.sym} -400 0 0 0 {name=p5 lab=n1}
C {devices/opin.sym} -400 30 0 0 {name=p6 lab=n1r}
C {devices/iopin.sym} -400 60 0 0 {name=p7 lab=ncg}
C {devices/ipin.sym} -400 90 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=padapt}
C {devices/ipin.sym} -400 150 0 0 {name=p10 lab=nbias}
C {devices/ipin.sym} -400 180 0 0 {name=p11 lab=nadapt}
C {devices/ipin.sym} -400 210 0 0 {name=p12 lab=vcasn}
T {tail} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1
l=4u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vin}
T {0.15 uA at no load: gm1 near 2 uS puts the lower zero near 100 kHz with Cc1} 60 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MT1A
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vin}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=padapt}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vin}
T {half the sense current: 5 uA at 5 mA, gm1 up tenfold} 360 20 0 0 0.15 0.15 {}
T {input pair} 0 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MIA
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=vref_f}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=ncg}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vin}
T {20 um2: offset 3 sigma near 3 mV; gate load keeps the vfb pole above 20 MHz} 60 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MIB
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=vfb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l15 lab=ncgr}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=vin}
T {vfb on the mirror side} 360 320 0 0 0.15 0.15 {}
T {folding sinks} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MKA
l=16u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 lab=ncg}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {2 uA: the cascode buffer pole of Cc1 stays above 4 MHz at no load; 256 um2 because its offset over gm1 changes with load, which trim cannot follow} 60 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MKB
l=16u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l21 lab=ncgr}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 320 630 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l24 lab=vss}
T {as MKA} 360 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MKAA
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l25 lab=ncg}
C {devices/lab_pin.sym} 580 600 0 0 {name=l26 lab=nadapt}
C {devices/lab_pin.sym} 620 630 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l28 lab=vss}
T {one sense current, twice the adaptive tail share; 128 um2 for the same reason as MKA} 660 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MKBA
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 1 {name=l29 lab=ncgr}
C {devices/lab_pin.sym} 880 600 0 0 {name=l30 lab=nadapt}
C {devices/lab_pin.sym} 920 630 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l32 lab=vss}
T {as MKAA} 960 620 0 0 0.15 0.15 {}
T {common-gate devices and mirror load} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MCA
l=1u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l33 lab=n1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=vcasn}
C {devices/lab_pin.sym} 20 930 0 1 {name=l35 lab=ncg}
C {devices/lab_pin.sym} 20 900 0 1 {name=l36 lab=vss}
T {output side; its source ncg takes Cc1; 16 um wide keeps ncg near 0.4 V at 8 uA} 60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MCB
l=1u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 870 0 1 {name=l37 lab=n1r}
C {devices/lab_pin.sym} 280 900 0 0 {name=l38 lab=vcasn}
C {devices/lab_pin.sym} 320 930 0 1 {name=l39 lab=ncgr}
C {devices/lab_pin.sym} 320 900 0 1 {name=l40 lab=vss}
T {mirror side} 360 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MLA
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 870 0 1 {name=l41 lab=vin}
C {devices/lab_pin.sym} 580 900 0 0 {name=l42 lab=n1r}
C {devices/lab_pin.sym} 620 930 0 1 {name=l43 lab=n1}
C {devices/lab_pin.sym} 620 900 0 1 {name=l44 lab=vin}
T {long L for output resistance; W/L 4 keeps Vsg near 1 V at 8 uA, so stage 2 keeps its tail headroom at 2.5 V} 660 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MLB
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 870 0 1 {name=l45 lab=vin}
C {devices/lab_pin.sym} 880 900 0 0 {name=l46 lab=n1r}
C {devices/lab_pin.sym} 920 930 0 1 {name=l47 lab=n1r}
C {devices/lab_pin.sym} 920 900 0 1 {name=l48 lab=vin}
T {mirror diode} 960 920 0 0 0.15 0.15 {}
T {node capacitance} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C1
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l49 lab=n1}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l50 lab=n1r}
T {8 pF from n1 to n1r: holds the upper zero under the no-load crossover; n1r, not vin, takes the return so the common-mode shift of n1 with load needs no charge} 40 1220 0 0 0.15 0.15 {}
