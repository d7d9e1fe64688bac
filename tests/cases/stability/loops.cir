* two transconductor loops with tian probes, writes tian.dat and tian_vfb.dat

* ------------------------------------------------------------------ loop a
ga2   0   ma  xa 0  1m
ra2   ma  0   100k
ca2   ma  0   10p
gam   da  0   ma 0  20u
rad   da  0   20k
cad   da  0   1p
ral   xa  0   50k
cal   xa  0   2p
vpa   xa  da  dc 0 ac 1
ipa   0   xa  dc 0 ac 0

* ------------------------------------------------------------------ loop b
gb2   0   mb  xb 0  1m
rb2   mb  0   100k
cb2   mb  0   10p
gbm   db  0   mb 0  5u
rbd   db  0   20k
cbd   db  0   1p
rbl   xb  0   50k
cbl   xb  0   2p
vpb   xb  db  dc 0 ac 1
ipb   0   xb  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 1k 10g
set first = $curplot

* current injection
alter vpa ac = 0
alter vpb ac = 0
alter ipa ac = 1
alter ipb ac = 1
ac dec 20 1k 10g

wrdata tian.dat     {$first}.v(xa) {$first}.i(vpa) v(xa) i(vpa)
wrdata tian_vfb.dat {$first}.v(xb) {$first}.i(vpb) v(xb) i(vpb)
.endc
.end
