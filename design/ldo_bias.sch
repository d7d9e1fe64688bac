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
C {devices/iopin.sym} -80 -120 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} -80 460 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 100 -60 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 3240 -40 0 0 {name=p4 lab=vref}
C {devices/opin.sym} 4240 160 0 0 {name=p5 lab=vref_f}
C {devices/iopin.sym} 1500 -60 0 0 {name=p6 lab=sense}
C {devices/opin.sym} 520 150 0 0 {name=p7 lab=pbias}
C {devices/opin.sym} 1000 160 0 0 {name=p8 lab=vcasn}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 320 0 1 {name=MB0
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 uA diode, long L for matching} 10 295 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 320 0 0 {name=MB1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 uA into the pbias diode} 490 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 1 {name=MB2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pbias diode, 2 uA.
unit for the PMOS sources} 310 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=MB3
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {2 uA into the vcasn diode} 790 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 320 0 0 {name=MB4
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 1/8 puts vcasn near 1.2 V, so the
wide-swing cascodes keep 0.4 V on
their lower devices} 790 295 0 0 0.15 0.15 {}
N 100 350 100 460 {lab=vss}
N 100 320 70 320 {lab=vss}
N 70 320 70 460 {lab=vss}
N 400 350 400 460 {lab=vss}
N 400 320 430 320 {lab=vss}
N 430 320 430 460 {lab=vss}
N 400 -30 400 -120 {lab=vin}
N 400 0 370 0 {lab=vin}
N 370 0 370 -120 {lab=vin}
N 700 -30 700 -120 {lab=vin}
N 700 0 730 0 {lab=vin}
N 730 0 730 -120 {lab=vin}
N 700 350 700 460 {lab=vss}
N 700 320 730 320 {lab=vss}
N 730 320 730 460 {lab=vss}
N 100 -60 100 260 {lab=ibias}
N 100 260 100 290 {lab=ibias}
N 140 320 180 320 {lab=ibias}
N 180 320 360 320 {lab=ibias}
N 180 320 180 260 {lab=ibias}
N 180 260 100 260 {lab=ibias}
N 400 30 400 60 {lab=pbias}
N 400 60 400 290 {lab=pbias}
N 440 0 480 0 {lab=pbias}
N 480 0 520 0 {lab=pbias}
N 520 0 570 0 {lab=pbias}
N 570 0 660 0 {lab=pbias}
N 480 0 480 60 {lab=pbias}
N 480 60 400 60 {lab=pbias}
N 520 0 520 150 {lab=pbias}
C {devices/capa.sym} 570 -60 2 0 {name=C_wire_pbias
m=1
value=30f}
N 570 -90 570 -120 {lab=vin}
N 570 -30 570 0 {lab=pbias}
T {wire estimate: pbias to
both stages, about 200 um} 450 -105 0 0 0.15 0.15 {}
N 700 30 700 160 {lab=vcasn}
N 700 160 700 260 {lab=vcasn}
N 700 260 700 290 {lab=vcasn}
N 660 320 620 320 {lab=vcasn}
N 620 320 620 260 {lab=vcasn}
N 620 260 700 260 {lab=vcasn}
N 700 160 1000 160 {lab=vcasn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 320 0 1 {name=MS0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {sense diode, 10 uA at 5 mA.
unit for the adaptive NMOS devices} 1410 295 0 1 0.15 0.15 {}
N 1500 350 1500 460 {lab=vss}
N 1500 320 1470 320 {lab=vss}
N 1470 320 1470 460 {lab=vss}
N 1500 -60 1500 260 {lab=sense}
N 1500 260 1500 290 {lab=sense}
N 1540 320 1580 320 {lab=sense}
N 1580 320 1650 320 {lab=sense}
N 1650 320 1760 320 {lab=sense}
N 1760 320 1760 350 {lab=sense}
N 1580 320 1580 260 {lab=sense}
N 1580 260 1500 260 {lab=sense}
C {devices/capa.sym} 1650 380 0 0 {name=C_wire_sense
m=1
value=50f}
N 1650 350 1650 320 {lab=sense}
C {sg13g2_pr/cap_cmim.sym} 1760 380 0 0 {name=CSN
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 1760 410 1760 460 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 100 0 1 {name=MSK
l=8u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {about 0.1 uA from pbias keeps the sense diode
biased while MP is off, so the adaptive tails
are ready when a held gate is released} 1710 40 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 100 0 1 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l7 lab=vin}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l8 lab=vin}
N 1800 130 1800 320 {lab=sense}
N 1760 320 1800 320 {lab=sense}
T {1 pF keeps the loop signal on the gate out of
the adaptive tails: at no load the sense diode
carries nA, and without it the sense path closes
a fast local loop that took the vfb margin to 26 deg} 1800 360 0 0 0.15 0.15 {}
N 1650 410 1650 460 {lab=vss}
T {wire estimate: sense line
from the pass device,
about 300 um} 1670 415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 0 0 1 {name=MD1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {dq sits one Vsg below vin} 2310 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 320 0 0 {name=MD2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5 uA through the det diode} 2490 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 0 0 0 {name=MD4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {0.5 uA pull-up of por,
easily overcome by MD3} 2890 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 320 0 0 {name=MD3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {pulls por low once vin
passes Vsg plus Vth, about
1.5 V at tt} 2890 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 320 0 0 {name=MCLR
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {empties Cf while clr is high,
through the start-up hold until
the gate holder lets go, so the
soft start begins at 0 V at every
power-up, even with vref already up} 3290 295 0 0 0.15 0.15 {}
N 2400 -30 2400 -120 {lab=vin}
N 2400 0 2370 0 {lab=vin}
N 2370 0 2370 -120 {lab=vin}
N 2400 350 2400 460 {lab=vss}
N 2400 320 2430 320 {lab=vss}
N 2430 320 2430 460 {lab=vss}
N 2800 -30 2800 -120 {lab=vin}
N 2800 0 2830 0 {lab=vin}
N 2830 0 2830 -120 {lab=vin}
N 2800 350 2800 460 {lab=vss}
N 2800 320 2830 320 {lab=vss}
N 2830 320 2830 460 {lab=vss}
N 3200 350 3200 460 {lab=vss}
N 3200 320 3230 320 {lab=vss}
N 3230 320 3230 460 {lab=vss}
N 2400 30 2400 60 {lab=dq}
N 2400 60 2400 80 {lab=dq}
N 2400 140 2400 160 {lab=det}
N 2400 160 2400 290 {lab=det}
N 2440 0 2480 0 {lab=dq}
N 2480 0 2480 60 {lab=dq}
N 2480 60 2400 60 {lab=dq}
N 2400 160 2700 160 {lab=det}
N 2700 160 2700 320 {lab=det}
N 2700 320 2760 320 {lab=det}
C {devices/lab_wire.sym} 2550 160 0 0 {name=l1 lab=det}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l2 lab=ibias}
N 2320 320 2360 320 {lab=ibias}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l3 lab=pbias}
N 2720 0 2760 0 {lab=pbias}
N 2800 30 2800 200 {lab=por}
N 2800 200 2800 290 {lab=por}
N 2800 200 2950 200 {lab=por}
N 3100 200 3100 320 {lab=clr}
N 3100 320 3160 320 {lab=clr}
C {devices/lab_wire.sym} 2880 200 0 0 {name=l4 lab=por}
C {sg13g2_pr/rhigh.sym} 3300 50 0 0 {name=RF
w=1u
l=162u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {240 kohm: with 10 kohm of source,
5 us against Cf at tt} 3400 60 0 0 0.15 0.15 {}
N 3240 -40 3300 -40 {lab=vref}
N 3300 -40 3300 20 {lab=vref}
N 3300 80 3300 160 {lab=vref_f}
N 3200 290 3200 160 {lab=vref_f}
C {sg13g2_pr/cap_cmim.sym} 3600 250 0 0 {name=CF1
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
N 3600 220 3600 160 {lab=vref_f}
N 3600 280 3600 460 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3750 250 0 0 {name=CF2
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
N 3750 220 3750 160 {lab=vref_f}
N 3750 280 3750 460 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 250 0 0 {name=CF3
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
N 3900 220 3900 160 {lab=vref_f}
N 3900 280 3900 460 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4050 250 0 0 {name=CF4
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
N 4050 220 4050 160 {lab=vref_f}
N 4050 280 4050 460 {lab=vss}
T {Cf 20 pF in four 5 pF units} 3620 380 0 0 0.15 0.15 {}
N 3200 160 3300 160 {lab=vref_f}
N 3300 160 3600 160 {lab=vref_f}
N 3600 160 3750 160 {lab=vref_f}
N 3750 160 3900 160 {lab=vref_f}
N 3900 160 4050 160 {lab=vref_f}
N 4050 160 4240 160 {lab=vref_f}
N -80 -120 370 -120 {lab=vin}
N 370 -120 400 -120 {lab=vin}
N 400 -120 570 -120 {lab=vin}
N 570 -120 700 -120 {lab=vin}
N 700 -120 730 -120 {lab=vin}
N 730 -120 1770 -120 {lab=vin}
N 1770 -120 1800 -120 {lab=vin}
N 1800 -120 2370 -120 {lab=vin}
N 2370 -120 2400 -120 {lab=vin}
N 2400 -120 2800 -120 {lab=vin}
N 2800 -120 2830 -120 {lab=vin}
N 2830 -120 4240 -120 {lab=vin}
N -80 460 70 460 {lab=vss}
N 70 460 100 460 {lab=vss}
N 100 460 400 460 {lab=vss}
N 400 460 430 460 {lab=vss}
N 430 460 700 460 {lab=vss}
N 700 460 730 460 {lab=vss}
N 730 460 1470 460 {lab=vss}
N 1470 460 1500 460 {lab=vss}
N 1500 460 1650 460 {lab=vss}
N 1650 460 1800 460 {lab=vss}
N 1800 460 1830 460 {lab=vss}
N 1830 460 2400 460 {lab=vss}
N 2400 460 2430 460 {lab=vss}
N 2430 460 2800 460 {lab=vss}
N 2800 460 2830 460 {lab=vss}
N 2830 460 3200 460 {lab=vss}
N 3200 460 3230 460 {lab=vss}
N 3230 460 3600 460 {lab=vss}
N 3600 460 3750 460 {lab=vss}
N 3750 460 3900 460 {lab=vss}
N 3900 460 4050 460 {lab=vss}
N 4050 460 4240 460 {lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 110 0 0 {name=RDQ
w=0.5u
l=184u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {0.27 V at 0.5 uA puts the release
above the wake of stage 2 at every
corner and below 2.2 V} 2440 90 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2440 60 0 0 {name=l5 lab=dq}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 100 0 0 {name=MDH
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 70 0 1 {name=l508 lab=dq}
C {devices/lab_pin.sym} 4420 130 0 1 {name=l509 lab=det}
C {devices/lab_pin.sym} 4380 100 0 0 {name=l510 lab=por}
N 4420 100 4450 100 {lab=vin}
C {devices/lab_pin.sym} 4450 100 0 1 {name=l511 lab=vin}
T {shorts RDQ while por is low, so the hold returns
only 0.27 V of vin below the release: hysteresis} 4460 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 400 0 0 {name=MGR
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 370 0 1 {name=l512 lab=vin}
C {devices/lab_pin.sym} 4420 430 0 1 {name=l513 lab=gh}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l514 lab=pbias}
N 4420 400 4450 400 {lab=vin}
C {devices/lab_pin.sym} 4450 400 0 1 {name=l515 lab=vin}
T {as MB2: 2 uA from pbias in regulation, where it
sits at Vsd 0, but 0.3 uA while clr is high, since
MNK then takes most of ibias. 0.3 uA charges Cgh
and the gates on gh to vin less Vt in about 3 us} 4460 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 700 0 0 {name=MGC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 670 0 1 {name=l516 lab=gh}
C {devices/lab_pin.sym} 4420 730 0 1 {name=l517 lab=vss}
C {devices/lab_pin.sym} 4380 700 0 0 {name=l518 lab=por}
N 4420 700 4450 700 {lab=vss}
C {devices/lab_pin.sym} 4450 700 0 1 {name=l519 lab=vss}
T {empties Cgh while por is high} 4460 675 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4900 700 0 0 {name=CGH
model=cap_cmim
w=14.1e-6
l=14.1e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 4900 670 0 1 {name=l520 lab=gh}
C {devices/lab_pin.sym} 4900 730 0 1 {name=l521 lab=vss}
T {0.3 pF, about eight times the 40 fF of gates on gh
(MGH and MIP), so a vin ramp lifts gh by about a ninth
of vin and MGH stays fully on} 4940 675 0 0 0.15 0.15 {}
C {devices/opin.sym} 3100 200 0 0 {name=p10 lab=clr}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 100 0 0 {name=MIP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 70 0 1 {name=l500 lab=vin}
C {devices/lab_pin.sym} 5420 130 0 1 {name=l501 lab=clr}
C {devices/lab_pin.sym} 5380 100 0 0 {name=l502 lab=gh}
N 5420 100 5450 100 {lab=vin}
C {devices/lab_pin.sym} 5450 100 0 1 {name=l503 lab=vin}
T {replica of MGH at a fifth of its width: clr stays high
while the holder conducts, and falls once MIP carries
less than MIS, when MGH is down to about 2.5 uA, so the
loop and the soft start are released with the gate} 5460 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 400 0 0 {name=MIS
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 370 0 1 {name=l504 lab=clr}
C {devices/lab_pin.sym} 5420 430 0 1 {name=l505 lab=vss}
C {devices/lab_pin.sym} 5380 400 0 0 {name=l506 lab=ibias}
N 5420 400 5450 400 {lab=vss}
C {devices/lab_pin.sym} 5450 400 0 1 {name=l507 lab=vss}
T {0.5 uA from ibias pulls clr down; no current once
clr is at vss and MIP is off} 5460 375 0 0 0.15 0.15 {}
C {devices/opin.sym} 4400 -100 0 0 {name=p11 lab=gh}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 100 0 0 {name=MRP
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 70 0 1 {name=l500 lab=vin}
C {devices/lab_pin.sym} 5920 130 0 1 {name=l501 lab=clrb}
C {devices/lab_pin.sym} 5880 100 0 0 {name=l502 lab=clr}
N 5920 100 5950 100 {lab=vin}
C {devices/lab_pin.sym} 5950 100 0 1 {name=l503 lab=vin}
T {clrb, the inverse of clr, for the PMOS switches that
hold stage 1 and the clamp while the gate is held;
no current once clr is settled} 5960 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 400 0 0 {name=MRN
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 370 0 1 {name=l504 lab=clrb}
C {devices/lab_pin.sym} 5920 430 0 1 {name=l505 lab=vss}
C {devices/lab_pin.sym} 5880 400 0 0 {name=l506 lab=clr}
N 5920 400 5950 400 {lab=vss}
C {devices/lab_pin.sym} 5950 400 0 1 {name=l507 lab=vss}
C {devices/opin.sym} 5900 -100 0 0 {name=p12 lab=clrb}
