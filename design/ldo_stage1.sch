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
C {devices/iopin.sym} -80 -120 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} -80 560 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -80 140 0 0 {name=p3 lab=vfb}
C {devices/ipin.sym} 660 140 0 1 {name=p4 lab=vref_f}
C {devices/opin.sym} 1840 90 0 0 {name=p5 lab=n1}
C {devices/opin.sym} 1840 150 0 0 {name=p6 lab=n1r}
C {devices/iopin.sym} 1840 310 0 0 {name=p7 lab=ncg}
C {devices/ipin.sym} -80 0 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} 660 0 0 1 {name=p9 lab=padapt}
C {devices/ipin.sym} 1190 500 0 0 {name=p10 lab=nbias}
C {devices/ipin.sym} 700 450 0 1 {name=p11 lab=nadapt}
C {devices/ipin.sym} 1190 280 0 0 {name=p12 lab=vcasn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1
l=4u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.15 uA at no load: gm1 near 2 uS
puts the lower zero near 100 kHz with Cc1} 110 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 0 0 1 {name=MT1A
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {half the sense current, 5 uA at 5 mA,
so gm1 rises tenfold with load} 470 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MIB
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {vfb on the mirror side} 110 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 140 0 1 {name=MIA
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {20 um2: 3 sigma offset near 3 mV,
gate load keeps the vfb pole above 20 MHz} 470 115 0 1 0.15 0.15 {}
N -80 0 -20 0 {lab=pbias}
N 660 0 600 0 {lab=padapt}
N -80 140 -20 140 {lab=vfb}
N 660 140 600 140 {lab=vref_f}
N 20 -30 20 -120 {lab=vin}
N 20 0 50 0 {lab=vin}
N 50 0 50 -120 {lab=vin}
N 560 -30 560 -120 {lab=vin}
N 560 0 530 0 {lab=vin}
N 530 0 530 -120 {lab=vin}
N 20 30 20 70 {lab=tail}
N 20 70 20 110 {lab=tail}
N 560 30 560 70 {lab=tail}
N 560 70 560 110 {lab=tail}
N 20 70 560 70 {lab=tail}
C {devices/lab_wire.sym} 300 70 0 0 {name=l1 lab=tail}
N 20 140 50 140 {lab=vin}
N 50 140 50 0 {lab=vin}
N 560 140 530 140 {lab=vin}
N 530 140 530 0 {lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 450 0 1 {name=MKBA
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as MKAA} 510 425 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 450 0 1 {name=MKB
l=16u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as MKA} 950 425 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 450 0 0 {name=MKA
l=16u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 uA keeps the Cc1 buffer pole above
4 MHz at no load. 256 um2 because its
offset over gm1 moves with load,
which trim cannot follow} 1430 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 450 0 0 {name=MKAA
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {one sense current, twice
the adaptive tail share.
128 um2 for the reason of MKA} 1830 425 0 0 0.15 0.15 {}
N 640 450 700 450 {lab=nadapt}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l2 lab=nadapt}
N 1660 450 1700 450 {lab=nadapt}
N 1080 450 1190 450 {lab=nbias}
N 1190 450 1300 450 {lab=nbias}
N 1190 450 1190 500 {lab=nbias}
N 600 480 600 560 {lab=vss}
N 600 450 570 450 {lab=vss}
N 570 450 570 560 {lab=vss}
N 1040 480 1040 560 {lab=vss}
N 1040 450 1010 450 {lab=vss}
N 1010 450 1010 560 {lab=vss}
N 1340 480 1340 560 {lab=vss}
N 1340 450 1370 450 {lab=vss}
N 1370 450 1370 560 {lab=vss}
N 1740 480 1740 560 {lab=vss}
N 1740 450 1770 450 {lab=vss}
N 1770 450 1770 560 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 1 {name=MLB
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {mirror diode} 950 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MLA
l=4u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {long L for output resistance. W/L 4
keeps Vsg near 1 V at 8 uA, so stage 2
keeps its tail headroom at 2.5 V} 1430 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 230 0 1 {name=MCB
l=1u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {mirror side} 950 205 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 230 0 0 {name=MCA
l=1u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {output side, ncg takes Cc1.
16 um keeps ncg near 0.4 V at 8 uA} 1430 205 0 0 0.15 0.15 {}
N 1040 -30 1040 -120 {lab=vin}
N 1040 0 1010 0 {lab=vin}
N 1010 0 1010 -120 {lab=vin}
N 1340 -30 1340 -120 {lab=vin}
N 1340 0 1370 0 {lab=vin}
N 1370 0 1370 -120 {lab=vin}
N 1080 0 1120 0 {lab=n1r}
N 1120 0 1300 0 {lab=n1r}
N 1120 0 1120 60 {lab=n1r}
N 1120 60 1040 60 {lab=n1r}
N 1080 230 1190 230 {lab=vcasn}
N 1190 230 1300 230 {lab=vcasn}
N 1190 230 1190 280 {lab=vcasn}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 120 0 0 {name=C1
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
T {8 pF holds the upper zero under the no-load
crossover. Returned to n1r, not vin, so the
load shift of n1 needs no charge} 1060 165 0 0 0.15 0.15 {}
N 1040 30 1040 60 {lab=n1r}
N 1040 60 1040 150 {lab=n1r}
N 1040 150 1040 200 {lab=n1r}
N 1220 150 1040 150 {lab=n1r}
N 1220 150 1840 150 {lab=n1r}
C {devices/lab_wire.sym} 1130 150 0 0 {name=l5 lab=n1r}
N 1040 260 1040 340 {lab=ncgr}
N 1040 340 1040 420 {lab=ncgr}
N 600 420 600 340 {lab=ncgr}
N 20 170 20 340 {lab=ncgr}
N 20 340 600 340 {lab=ncgr}
N 600 340 1040 340 {lab=ncgr}
C {devices/lab_wire.sym} 300 340 0 0 {name=l6 lab=ncgr}
N 1340 30 1340 90 {lab=n1}
N 1340 90 1340 200 {lab=n1}
N 1220 90 1340 90 {lab=n1}
N 1340 90 1840 90 {lab=n1}
N 1340 260 1340 310 {lab=ncg}
N 1340 310 1340 420 {lab=ncg}
N 1740 420 1740 310 {lab=ncg}
N 560 170 560 310 {lab=ncg}
N 560 310 1340 310 {lab=ncg}
N 1340 310 1740 310 {lab=ncg}
N 1740 310 1840 310 {lab=ncg}
N -80 -120 20 -120 {lab=vin}
N 20 -120 50 -120 {lab=vin}
N 50 -120 530 -120 {lab=vin}
N 530 -120 560 -120 {lab=vin}
N 560 -120 1010 -120 {lab=vin}
N 1010 -120 1040 -120 {lab=vin}
N 1040 -120 1340 -120 {lab=vin}
N 1340 -120 1370 -120 {lab=vin}
N 1370 -120 1800 -120 {lab=vin}
N -80 560 570 560 {lab=vss}
N 570 560 600 560 {lab=vss}
N 600 560 1010 560 {lab=vss}
N 1010 560 1040 560 {lab=vss}
N 1040 560 1340 560 {lab=vss}
N 1340 560 1370 560 {lab=vss}
N 1370 560 1740 560 {lab=vss}
N 1740 560 1770 560 {lab=vss}
N 1770 560 1800 560 {lab=vss}
C {devices/ipin.sym} 2000 200 0 0 {name=p13 lab=clr}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MSH
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds n1 on n1r while clr is high,
so stage 1 cannot wind up before
stage 2 wakes in a slow vin ramp} 2140 215 0 0 0.15 0.15 {}
N 2000 200 2080 200 {lab=clr}
N 2120 170 2120 90 {lab=n1}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l101 lab=n1}
N 2120 230 2120 310 {lab=n1r}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l102 lab=n1r}
N 2120 200 2150 200 {lab=vss}
C {devices/lab_pin.sym} 2150 200 0 0 {name=l103 lab=vss}
