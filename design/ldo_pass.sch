v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ldo_pass.sch    pass device and load-current sense
----------------------------------------------------------------} -400 -300 0 0 0.2 0.2 {}
T {MOS junction areas are left to the kit's model, which computes them from w and ng.} -400 -220 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vin}
C {devices/ipin.sym} 0 100 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} 560 200 0 0 {name=p3 lab=vout}
C {devices/opin.sym} 560 300 0 0 {name=p4 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 0 0 1 {name=MS
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1/500 of MP, 10 uA at 5 mA} -290 -25 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 0 0 0 {name=MP
l=0.45u
w=400u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {5 mA at Vsg 1.29 V, ss_cold,
vin 2.5 V. 5 um fingers} 290 -25 0 0 0.15 0.15 {}
N -200 -30 -200 -120 {lab=vin}
N -200 0 -230 0 {lab=vin}
N -230 0 -230 -120 {lab=vin}
N 200 -30 200 -120 {lab=vin}
N 200 0 230 0 {lab=vin}
N 230 0 230 -120 {lab=vin}
N -160 0 0 0 {lab=gate}
N 0 0 160 0 {lab=gate}
N 0 0 0 100 {lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 200 0 1 {name=MSC
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {gate on vout cuts the sense current
when vout nears vin, so a pass gate
held low cannot latch the adaptive bias.
40 um lowers its Vsg so that MS keeps
its Vds at 2.5 V and 5 mA} -290 175 0 1 0.15 0.15 {}
N -200 30 -200 170 {lab=sx}
C {devices/lab_wire.sym} -200 100 0 0 {name=l1 lab=sx}
N -200 200 -230 200 {lab=vin}
N -230 200 -230 0 {lab=vin}
N 200 30 200 200 {lab=vout}
N -160 200 200 200 {lab=vout}
N 200 200 560 200 {lab=vout}
N -200 230 -200 300 {lab=sense}
N -200 300 560 300 {lab=sense}
N -400 -120 -230 -120 {lab=vin}
N -230 -120 -200 -120 {lab=vin}
N -200 -120 200 -120 {lab=vin}
N 200 -120 230 -120 {lab=vin}
N 230 -120 560 -120 {lab=vin}
C {devices/iopin.sym} -400 500 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -400 400 0 0 {name=p6 lab=gh}
C {devices/ipin.sym} -400 600 0 0 {name=p7 lab=wl}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MGH
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l500 lab=vin}
C {devices/lab_pin.sym} 820 30 0 1 {name=l501 lab=gate}
C {devices/lab_pin.sym} 780 0 0 0 {name=l502 lab=gh}
N 820 0 850 0 {lab=vin}
C {devices/lab_pin.sym} 850 0 0 1 {name=l503 lab=vin}
T {gate holder: holds the pass gate at vin while gh is low,
about 1 kohm at Vsg 2 V, so 100 uA of stage 2 pull-down
moves the gate 0.1 V; off, at Vsg 0, once gh is at vin} 860 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MWD
l=2u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l504 lab=vout}
C {devices/lab_pin.sym} 820 430 0 1 {name=l505 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l506 lab=wl}
N 820 400 850 400 {lab=vss}
C {devices/lab_pin.sym} 850 400 0 1 {name=l507 lab=vss}
T {discharge: three times MWL, so the gate clamp's current
beyond its dead zone leaves vout at three times that.
Ten times took release_lowest to 0.975 V (tt): after a
held gate the adaptive pull-up is large, and the sink
ran on past 1.2 V. wl is at vss in regulation, so it
carries nothing there} 860 375 0 0 0.15 0.15 {}
