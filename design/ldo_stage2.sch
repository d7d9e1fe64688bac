v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ldo_stage2.sch    push-pull current-mirror second stage
----------------------------------------------------------------} -400 -300 0 0 0.2 0.2 {}
T {MOS junction areas are left to the kit's model, which computes them from w and ng.} -400 -220 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=n1}
C {devices/ipin.sym} -400 -30 0 0 {name=p4 lab=n1r}
C {devices/opin.sym} -400 0 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} -400 30 0 0 {name=p6 lab=ncb}
C {devices/ipin.sym} -400 60 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -400 90 0 0 {name=p8 lab=nadapt}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=vcasn}
C {devices/ipin.sym} -400 150 0 0 {name=p10 lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MDQA
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l61 lab=da}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l62 lab=n1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l63 lab=s2q}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l64 lab=vss}
T {long pair: 0.8 uA at Vov 0.6 V gives 2.3 uS, which holds the upper zero under the no-load crossover} 60 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MDQB
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l65 lab=ncb}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l66 lab=n1r}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l67 lab=s2q}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l68 lab=vss}
T {as MDQA} 360 -180 0 0 0.15 0.15 {}
T {input pairs: long pair on the fixed tail, wide pair on the adaptive tail} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MDA
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=s2}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {adaptive pair; 20 um keeps s2 clear of its tail at ss_cold and 5 mA} 60 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MDB
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ncb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=n1r}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=s2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {pull-down side} 360 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MT2
l=4u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=s2q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {1.6 uA fixed tail of the long pair} 660 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MT2A
l=1u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=s2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nadapt}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {seven sense currents: 70 uA at 5 mA, which the diodes share, so the ncb buffer pole rises with the load} 960 20 0 0 0.15 0.15 {}
T {PMOS mirrors, ratio 8} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPA
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 lab=vin}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=da}
C {devices/lab_pin.sym} 20 530 0 1 {name=l27 lab=da}
C {devices/lab_pin.sym} 20 500 0 1 {name=l28 lab=vin}
T {pull-up diode; short L keeps its pole far above the loop, Vsg near 1 V at 40 uA} 60 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MPU
l=0.5u
w=64u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l29 lab=vin}
C {devices/lab_pin.sym} 280 500 0 0 {name=l30 lab=da}
C {devices/lab_pin.sym} 320 530 0 1 {name=l31 lab=gate}
C {devices/lab_pin.sym} 320 500 0 1 {name=l32 lab=vin}
T {pull-up, B = 8: 6.4 uA at no load sets the gate pole above the lower zero} 360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MPB
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 1 {name=l33 lab=vin}
C {devices/lab_pin.sym} 580 500 0 0 {name=l34 lab=ncb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l35 lab=ncb}
C {devices/lab_pin.sym} 620 500 0 1 {name=l36 lab=vin}
T {ncb diode: Cc2 current buffer} 660 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPD
l=0.5u
w=64u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 1 {name=l37 lab=vin}
C {devices/lab_pin.sym} 880 500 0 0 {name=l38 lab=ncb}
C {devices/lab_pin.sym} 920 530 0 1 {name=l39 lab=nd}
C {devices/lab_pin.sym} 920 500 0 1 {name=l40 lab=vin}
T {B = 8 into the pull-down mirror} 960 520 0 0 0.15 0.15 {}
T {wide-swing cascode pull-down} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNCI
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 lab=nd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=vcasn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=xd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {input cascode} 60 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MNBI
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 0 1 {name=l45 lab=xd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l46 lab=nd}
C {devices/lab_pin.sym} 320 830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l48 lab=vss}
T {wide: low Vdsat up to 200 uA} 360 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MNCO
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l49 lab=gate}
C {devices/lab_pin.sym} 580 800 0 0 {name=l50 lab=vcasn}
C {devices/lab_pin.sym} 620 830 0 1 {name=l51 lab=yd}
C {devices/lab_pin.sym} 620 800 0 1 {name=l52 lab=vss}
T {output cascode: saturated with the gate down to about 0.6 V} 660 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MNBO
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 1 {name=l53 lab=yd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l54 lab=nd}
C {devices/lab_pin.sym} 920 830 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l56 lab=vss}
T {as MNBI} 960 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MGU
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 0 1 {name=l71 lab=vin}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l72 lab=pbias}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l73 lab=gate}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l74 lab=vin}
T {gate pull-up: fully on while pbias is still at vss during a vin ramp, so the pass device stays off until the stages are biased; 0.5 uA from the pbias mirror once biased} 360 1020 0 0 0.15 0.15 {}
