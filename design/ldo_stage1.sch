v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ldo_stage1.sch    folded-cascode first stage, PMOS input
----------------------------------------------------------------} -700 -300 0 0 0.2 0.2 {}
T {MOS junction areas are left to the kit's model, which computes them from w and ng.} -700 -220 0 0 0.15 0.15 {}
T {Tail, folds and mirror all follow one summed bias (psum, nsum), and the pair, sinks and
mirror share one inversion coefficient, so gm of each against gm1 stays put from no load
to 5 mA and the offset that the trim code cancels does not move with the load.} -700 -190 0 0 0.15 0.15 {}
C {devices/iopin.sym} -80 -120 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} -80 560 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -80 140 0 0 {name=p3 lab=vfb}
C {devices/ipin.sym} 660 140 0 1 {name=p4 lab=vref_f}
C {devices/opin.sym} 1840 90 0 0 {name=p5 lab=n1}
C {devices/opin.sym} 1840 150 0 0 {name=p6 lab=n1r}
C {devices/iopin.sym} 1840 310 0 0 {name=p7 lab=ncg}
C {devices/ipin.sym} -600 450 0 0 {name=p8 lab=nbias}
C {devices/ipin.sym} -200 450 0 1 {name=p9 lab=nadapt}
C {devices/ipin.sym} 1190 280 0 0 {name=p10 lab=vcasn}
C {devices/ipin.sym} 1900 520 0 0 {name=p11 lab=clr}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l105 lab=clrb}
N -80 -120 1800 -120 {lab=vin}
N -80 560 1800 560 {lab=vss}

T {summed bias} -700 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 450 0 0 {name=MSF
l=12u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {fixed share, 1/12 of ibias:
0.17 uA tail, gm1 near 3.5 uS
at no load} -470 480 0 0 0.15 0.15 {}
N -600 450 -520 450 {lab=nbias}
C {devices/lab_pin.sym} -480 420 0 1 {name=l10 lab=psum}
C {devices/lab_pin.sym} -480 480 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -480 450 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 450 0 1 {name=MSS
l=1u
w=0.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {sensed share, 0.375 of the sense
diode: 3.75 uA at 5 mA, gm1 up
tenfold with load} -420 520 0 1 0.15 0.15 {}
N -200 450 -280 450 {lab=nadapt}
C {devices/lab_pin.sym} -320 420 0 0 {name=l13 lab=psum}
C {devices/lab_pin.sym} -320 480 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -320 450 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 250 0 0 {name=MPS
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {summed bias diode,
as MT1} -620 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -480 220 0 1 {name=l16 lab=vin}
C {devices/lab_pin.sym} -480 250 0 1 {name=l17 lab=vin}
N -480 280 -480 330 {lab=psum}
N -520 250 -560 250 {lab=psum}
N -560 250 -560 330 {lab=psum}
N -560 330 -480 330 {lab=psum}
C {devices/lab_pin.sym} -480 330 0 1 {name=l18 lab=psum}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 250 0 1 {name=MPF
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {half the summed bias
into the fold diode} -290 180 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -280 250 0 1 {name=l19 lab=psum}
C {devices/lab_pin.sym} -320 220 0 0 {name=l20 lab=vin}
C {devices/lab_pin.sym} -320 250 0 0 {name=l21 lab=vin}
C {devices/lab_pin.sym} -320 280 0 0 {name=l22 lab=nsum}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 450 0 1 {name=MNS
l=6u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {a quarter of MKA at its current
density, so each sink takes twice
the tail} -80 520 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -120 420 0 0 {name=l23 lab=nsum}
C {devices/lab_pin.sym} -80 450 0 1 {name=l24 lab=nsum}
C {devices/lab_pin.sym} -120 480 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -120 450 0 0 {name=l26 lab=vss}

T {tail and input pair} -80 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 0 0 0 {name=MT1
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {equal to MPS: the tail is the summed bias} 380 -25 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 250 0 0 0 {name=l27 lab=psum}
C {devices/lab_pin.sym} 290 -30 0 1 {name=l41 lab=vin}
C {devices/lab_pin.sym} 290 0 0 1 {name=l28 lab=vin}
N 290 30 290 70 {lab=tail}
N 20 70 290 70 {lab=tail}
N 290 70 560 70 {lab=tail}
N 20 70 20 110 {lab=tail}
N 560 70 560 110 {lab=tail}
C {devices/lab_wire.sym} 150 70 0 0 {name=l1 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MIB
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {vfb on the mirror side} 110 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 140 0 1 {name=MIA
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {80 um2 in four common-centroid fingers:
0.71 mV sigma for the pair. W/L 20 sets the
inversion coefficient the folds follow. The
well is tied to the tail: on vin its gate to
body capacitance coupled ripple into vfb} 470 115 0 1 0.15 0.15 {}
N -80 140 -20 140 {lab=vfb}
N 660 140 600 140 {lab=vref_f}
C {devices/lab_pin.sym} 20 140 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 560 140 0 0 {name=l30 lab=tail}

T {folding sinks} 950 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 450 0 1 {name=MKB
l=6u
w=160u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as MKA} 950 425 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 450 0 0 {name=MKA
l=6u
w=160u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {twice the tail at the pair's inversion
coefficient (W/L 27 = 4 x 20 / 3 for the
NMOS specific current), so gm/gm1 = 4 at
every load. 960 um2 for 1.2 mV at vfb} 1430 425 0 0 0.15 0.15 {}
N 1080 450 1300 450 {lab=nsum}
C {devices/lab_wire.sym} 1190 450 0 0 {name=l2 lab=nsum}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l34 lab=vss}

T {cascodes} 950 170 0 0 0.2 0.2 {}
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
T {output side, ncg takes Cc1. Weak
inversion keeps gm/Cc1 near 1.3 MHz
at no load} 1430 205 0 0 0.15 0.15 {}
N 1080 230 1190 230 {lab=vcasn}
N 1190 230 1300 230 {lab=vcasn}
N 1190 230 1190 280 {lab=vcasn}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l36 lab=vss}

T {mirror load} 950 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 1 {name=MLB
l=2.2u
w=130u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {mirror diode} 950 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MLA
l=2.2u
w=130u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {three times the pair current at its
inversion coefficient (W/L 60), so
gm/gm1 = 3 at every load. 286 um2 for
1.1 mV at vfb. Smaller, it lets supply
ripple through less near 20 MHz but
lets a light-load step ring more} 1430 -25 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l38 lab=vin}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l39 lab=vin}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l40 lab=vin}
N 1080 0 1120 0 {lab=n1r}
N 1120 0 1300 0 {lab=n1r}
N 1120 0 1120 60 {lab=n1r}
N 1120 60 1040 60 {lab=n1r}
N 1040 30 1040 60 {lab=n1r}
N 1040 60 1040 150 {lab=n1r}
N 1040 150 1040 200 {lab=n1r}
C {sg13g2_pr/cap_cmim.sym} 1220 120 0 0 {name=C1
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
T {8 pF holds the upper zero under the no-load
crossover. Returned to n1r, not vin, so the
load shift of n1 needs no charge} 1060 165 0 0 0.15 0.15 {}
N 1220 150 1040 150 {lab=n1r}
N 1220 150 1840 150 {lab=n1r}
C {devices/lab_wire.sym} 1130 150 0 0 {name=l5 lab=n1r}
N 1340 30 1340 90 {lab=n1}
N 1340 90 1340 200 {lab=n1}
N 1220 90 1340 90 {lab=n1}
N 1340 90 1840 90 {lab=n1}

T {folding nodes} 300 380 0 0 0.2 0.2 {}
N 1040 260 1040 340 {lab=ncgr}
N 1040 340 1040 420 {lab=ncgr}
N 20 170 20 340 {lab=ncgr}
N 20 340 1040 340 {lab=ncgr}
C {devices/lab_wire.sym} 300 340 0 0 {name=l6 lab=ncgr}
N 1340 260 1340 310 {lab=ncg}
N 1340 310 1340 420 {lab=ncg}
N 560 170 560 310 {lab=ncg}
N 560 310 1340 310 {lab=ncg}
N 1340 310 1840 310 {lab=ncg}

T {start-up hold} 2000 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MSH
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {holds n1 on n1r while clrb is low, that is
while the gate holder holds, so stage 1 cannot
wind up before stage 2 wakes in a vin ramp and
stage 2 is released balanced. A PMOS, since n1
sits one Vsg below vin, where an NMOS with its
gate at vin is cut off by its body effect.
8/0.5 leaves a few mV between n1 and n1r} 2140 215 0 0 0.15 0.15 {}
N 2000 200 2080 200 {lab=clrb}
N 2120 170 2120 90 {lab=n1}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l101 lab=n1}
N 2120 230 2120 310 {lab=n1r}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l102 lab=n1r}
N 2120 200 2150 200 {lab=vin}
C {devices/lab_pin.sym} 2150 200 0 0 {name=l103 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 420 0 0 {name=MNK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {ties nsum to the ibias diode while clr is high.
The sink gates hold about 4 pF, which the fold
diode alone charges in tens of us at no load, and
a dead stage 1 lets the clamp's anti-windup pull
n1 down and the output follow vin} 2140 435 0 0 0.15 0.15 {}
N 2000 420 2080 420 {lab=clr}
C {devices/lab_pin.sym} 2000 420 0 0 {name=l104 lab=clr}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l105 lab=nsum}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l106 lab=nbias}
N 2120 420 2150 420 {lab=vss}
C {devices/lab_pin.sym} 2150 420 0 0 {name=l107 lab=vss}
C {devices/ipin.sym} 2000 100 0 0 {name=p20 lab=clrb}
