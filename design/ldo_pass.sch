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
