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
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 -90 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=vout}
C {devices/opin.sym} -400 -30 0 0 {name=p4 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP
l=0.45u
w=400u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vout}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vin}
T {5 mA at Vsg 1.29 V, ss_cold, vin 2.5 V; 5 um fingers} 60 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MS
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vin}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=sx}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vin}
T {1/500 of MP, 10 uA at 5 mA} 360 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MSC
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l9 lab=sx}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 lab=vout}
C {devices/lab_pin.sym} 320 230 0 1 {name=l11 lab=sense}
C {devices/lab_pin.sym} 320 200 0 1 {name=l12 lab=vin}
T {gate on vout: cuts the sense current when vout nears vin, so a pass gate held low cannot latch the adaptive bias} 360 220 0 0 0.15 0.15 {}
