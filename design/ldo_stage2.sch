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
C {devices/iopin.sym} -80 -120 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} -80 660 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 700 250 0 0 {name=p3 lab=n1}
C {devices/ipin.sym} 300 250 0 0 {name=p4 lab=n1r}
C {devices/opin.sym} 2560 200 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} 600 110 0 0 {name=p6 lab=ncb}
C {devices/ipin.sym} 500 420 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} 1300 420 0 0 {name=p8 lab=nadapt}
C {devices/ipin.sym} 0 420 0 0 {name=p9 lab=vcasn}
C {devices/ipin.sym} 2560 0 0 1 {name=p10 lab=pbias}
C {devices/iopin.sym} 2060 490 0 0 {name=p11 lab=yd}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 1 {name=MPD
l=0.5u
w=64u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {B = 8 into the pull-down mirror} 10 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 0 0 0 {name=MPB
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {ncb diode, Cc2 current buffer} 490 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 0 0 1 {name=MPA
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pull-up diode. Short L keeps its pole far
above the loop, Vsg near 1 V at 40 uA} 1510 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MPU
l=0.5u
w=64u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pull-up, B = 8: 6.4 uA at no load
sets the gate pole above the lower zero} 1990 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 0 0 1 {name=MGU
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {fully on while pbias is still at vss in a vin
ramp, so the pass device stays off until the
stages are biased. About 60 nA once biased,
so it barely moves the clamp's release point} 2370 -25 0 1 0.15 0.15 {}
N 100 -30 100 -120 {lab=vin}
N 100 0 70 0 {lab=vin}
N 70 0 70 -120 {lab=vin}
N 400 -30 400 -120 {lab=vin}
N 400 0 430 0 {lab=vin}
N 430 0 430 -120 {lab=vin}
N 1600 -30 1600 -120 {lab=vin}
N 1600 0 1570 0 {lab=vin}
N 1570 0 1570 -120 {lab=vin}
N 1900 -30 1900 -120 {lab=vin}
N 1900 0 1930 0 {lab=vin}
N 1930 0 1930 -120 {lab=vin}
N 2460 -30 2460 -120 {lab=vin}
N 2460 0 2430 0 {lab=vin}
N 2430 0 2430 -120 {lab=vin}
N 140 0 320 0 {lab=ncb}
N 320 0 360 0 {lab=ncb}
N 320 0 320 60 {lab=ncb}
N 320 60 400 60 {lab=ncb}
N 1640 0 1680 0 {lab=da}
N 1680 0 1860 0 {lab=da}
N 1680 0 1680 60 {lab=da}
N 1680 60 1600 60 {lab=da}
N 2500 0 2560 0 {lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 250 0 0 {name=MDQB
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as MDQA} 490 225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 250 0 0 {name=MDQA
l=30u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {long pair: 0.8 uA at Vov 0.6 V gives
2.3 uS, which holds the upper zero
under the no-load crossover} 890 225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 250 0 0 {name=MDB
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {pull-down side} 1290 225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 250 0 0 {name=MDA
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {adaptive pair. 20 um keeps s2 clear
of its tail at ss_cold and 5 mA} 1690 225 0 0 0.15 0.15 {}
N 300 250 360 250 {lab=n1r}
N 700 250 760 250 {lab=n1}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l1 lab=n1r}
N 1100 250 1160 250 {lab=n1r}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l2 lab=n1}
N 1500 250 1560 250 {lab=n1}
C {devices/lab_pin.sym} 400 250 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 800 250 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l6 lab=vss}
N 400 30 400 60 {lab=ncb}
N 400 60 400 170 {lab=ncb}
N 400 170 400 220 {lab=ncb}
N 1200 220 1200 170 {lab=ncb}
N 400 170 600 170 {lab=ncb}
N 600 170 1200 170 {lab=ncb}
N 600 170 600 110 {lab=ncb}
N 1600 30 1600 60 {lab=da}
N 1600 60 1600 200 {lab=da}
N 1600 200 1600 220 {lab=da}
N 800 220 800 200 {lab=da}
N 800 200 1600 200 {lab=da}
C {devices/lab_wire.sym} 1400 200 0 0 {name=l7 lab=da}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 420 0 0 {name=MT2
l=4u
w=3.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1.6 uA fixed tail of the long pair} 690 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 420 0 0 {name=MT2A
l=1u
w=14u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {seven sense currents: 70 uA at 5 mA,
shared by the diodes, so the ncb buffer
pole rises with the load} 1490 395 0 0 0.15 0.15 {}
N 500 420 560 420 {lab=nbias}
N 1300 420 1360 420 {lab=nadapt}
N 400 280 400 330 {lab=s2q}
N 800 280 800 330 {lab=s2q}
N 600 390 600 330 {lab=s2q}
N 400 330 600 330 {lab=s2q}
N 600 330 800 330 {lab=s2q}
C {devices/lab_wire.sym} 500 330 0 0 {name=l8 lab=s2q}
N 1200 280 1200 330 {lab=s2}
N 1600 280 1600 330 {lab=s2}
N 1400 390 1400 330 {lab=s2}
N 1200 330 1400 330 {lab=s2}
N 1400 330 1600 330 {lab=s2}
C {devices/lab_wire.sym} 1300 330 0 0 {name=l9 lab=s2}
N 600 420 630 420 {lab=vss}
N 630 420 630 470 {lab=vss}
N 630 470 600 470 {lab=vss}
N 600 450 600 470 {lab=vss}
N 600 470 600 660 {lab=vss}
N 1400 420 1430 420 {lab=vss}
N 1430 420 1430 470 {lab=vss}
N 1430 470 1400 470 {lab=vss}
N 1400 450 1400 470 {lab=vss}
N 1400 470 1400 660 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 420 0 0 {name=MNCI
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {input cascode} 215 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 560 0 1 {name=MNBI
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {wide: low Vdsat up to 200 uA} 10 535 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 420 0 0 {name=MNCO
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {output cascode, saturated with
the gate down to about 0.6 V} 1990 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 560 0 0 {name=MNBO
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as MNBI} 1990 535 0 0 0.15 0.15 {}
N 0 420 60 420 {lab=vcasn}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l10 lab=vcasn}
N 1820 420 1860 420 {lab=vcasn}
C {devices/lab_pin.sym} 100 420 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1900 420 0 1 {name=l12 lab=vss}
N 100 30 100 360 {lab=nd}
N 100 360 100 390 {lab=nd}
N 100 450 100 530 {lab=xd}
C {devices/lab_wire.sym} 100 490 0 0 {name=l13 lab=xd}
N 140 560 200 560 {lab=nd}
N 200 560 1860 560 {lab=nd}
N 200 560 200 360 {lab=nd}
N 200 360 100 360 {lab=nd}
C {devices/lab_wire.sym} 1000 560 0 0 {name=l14 lab=nd}
N 1900 30 1900 200 {lab=gate}
N 1900 200 1900 390 {lab=gate}
N 2460 30 2460 200 {lab=gate}
N 1900 200 2460 200 {lab=gate}
N 2460 200 2560 200 {lab=gate}
N 1900 450 1900 490 {lab=yd}
N 1900 490 1900 530 {lab=yd}
N 1900 490 2060 490 {lab=yd}
C {devices/lab_wire.sym} 1900 490 0 0 {name=l15 lab=yd}
N 100 590 100 660 {lab=vss}
N 100 560 70 560 {lab=vss}
N 70 560 70 660 {lab=vss}
N 1900 590 1900 660 {lab=vss}
N 1900 560 1930 560 {lab=vss}
N 1930 560 1930 660 {lab=vss}
N -80 -120 70 -120 {lab=vin}
N 70 -120 100 -120 {lab=vin}
N 100 -120 400 -120 {lab=vin}
N 400 -120 430 -120 {lab=vin}
N 430 -120 1570 -120 {lab=vin}
N 1570 -120 1600 -120 {lab=vin}
N 1600 -120 1900 -120 {lab=vin}
N 1900 -120 1930 -120 {lab=vin}
N 1930 -120 2430 -120 {lab=vin}
N 2430 -120 2460 -120 {lab=vin}
N 2460 -120 2560 -120 {lab=vin}
N -80 660 70 660 {lab=vss}
N 70 660 100 660 {lab=vss}
N 100 660 600 660 {lab=vss}
N 600 660 1400 660 {lab=vss}
N 1400 660 1900 660 {lab=vss}
N 1900 660 1930 660 {lab=vss}
N 1930 660 2560 660 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 230 0 1 {name=MCL
l=1u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {follower: takes the pull-up current
once the gate rises to c1, so MP
is never driven far below its edge.
Its current holds n1 through MWS} 2960 250 0 1 0.15 0.15 {}
N 2560 200 2980 200 {lab=gate}
N 2980 260 2980 350 {lab=wl}
N 2980 350 2980 370 {lab=wl}
N 2980 230 2950 230 {lab=vin}
C {devices/lab_pin.sym} 2950 230 0 0 {name=l102 lab=vin}
N 3020 230 3320 230 {lab=c2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MCD1
l=0.45u
w=50u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {replica of MP at 1/8 width: at 62 nA
it puts c1 where MP carries about 0.5 uA
at the replica's Vsd, 1.5 to 1.8 uA at its own} 3340 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l103 lab=vin}
N 3320 0 3350 0 {lab=vin}
C {devices/lab_pin.sym} 3350 0 0 0 {name=l104 lab=vin}
N 3280 0 3260 0 {lab=c1}
N 3260 0 3260 60 {lab=c1}
N 3260 60 3320 60 {lab=c1}
N 3320 30 3320 60 {lab=c1}
N 3320 60 3320 100 {lab=c1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 130 0 0 {name=MCD2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {one Vsg below c1, at the
follower's current density} 3340 115 0 0 0.15 0.15 {}
N 3320 130 3350 130 {lab=vin}
C {devices/lab_pin.sym} 3350 130 0 0 {name=l105 lab=vin}
N 3280 130 3260 130 {lab=c2}
N 3260 130 3260 190 {lab=c2}
N 3260 190 3320 190 {lab=c2}
N 3320 160 3320 190 {lab=c2}
N 3320 190 3320 230 {lab=c2}
N 3320 230 3320 270 {lab=c2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=MCS
l=32u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {62 nA from nbias
through both diodes} 3340 315 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l106 lab=nbias}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l107 lab=vss}
N 3320 300 3350 300 {lab=vss}
C {devices/lab_pin.sym} 3350 300 0 0 {name=l108 lab=vss}
C {devices/lab_wire.sym} 3320 100 0 0 {name=l120 lab=c1}
C {devices/lab_wire.sym} 3320 230 0 0 {name=l121 lab=c2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 400 0 0 {name=MWL
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {diode of the clamp current
above the dead zone} 3000 415 0 0 0.15 0.15 {}
N 2940 400 2920 400 {lab=wl}
N 2920 400 2920 350 {lab=wl}
N 2920 350 2980 350 {lab=wl}
N 2980 430 2980 480 {lab=vss}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l109 lab=vss}
N 2980 400 3010 400 {lab=vss}
C {devices/lab_pin.sym} 3010 400 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 400 0 0 {name=MWZ
l=4u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.3 uA dead zone keeps the clamp's
leakage at no load out of n1} 2600 455 0 1 0.15 0.15 {}
N 2720 370 2720 350 {lab=wl}
N 2720 350 2920 350 {lab=wl}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l111 lab=nbias}
N 2720 430 2720 480 {lab=vss}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l112 lab=vss}
N 2720 400 2750 400 {lab=vss}
C {devices/lab_pin.sym} 2750 400 0 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=MWS
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {twice the clamp current from n1 holds
stage 1 at the clamp's edge, so the loop
has no dead time when the error reverses} 3240 415 0 0 0.15 0.15 {}
N 3180 400 3120 400 {lab=wl}
N 3120 400 3120 350 {lab=wl}
N 3120 350 2980 350 {lab=wl}
N 3220 370 3220 330 {lab=n1}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l114 lab=n1}
N 3220 430 3220 480 {lab=vss}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l115 lab=vss}
N 3220 400 3250 400 {lab=vss}
C {devices/lab_pin.sym} 3250 400 0 0 {name=l116 lab=vss}
C {devices/lab_wire.sym} 2820 350 0 0 {name=l122 lab=wl}
C {devices/opin.sym} 2820 520 0 0 {name=p12 lab=wl}
T {clamp current beyond the dead zone, to the discharge at vout} 2840 530 0 0 0.15 0.15 {}
C {devices/ipin.sym} 3600 -100 0 0 {name=p13 lab=clrb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 100 0 0 {name=MCH
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l500 lab=vin}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l501 lab=c2}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l502 lab=clrb}
N 3620 100 3650 100 {lab=vin}
C {devices/lab_pin.sym} 3650 100 0 1 {name=l503 lab=vin}
T {lifts c2 to vin while clrb is low, as long as
the gate holder holds, so the
clamp takes no current from the held gate and neither
MWS nor the discharge acts before the loop is released;
off, at Vsg 0, once clrb is at vin} 3660 75 0 0 0.15 0.15 {}
