* rc source under a load step, writes load_step.dat
* 0.1 to 5 mA at 20 us, 5 to 1 mA at 60 us, 1 us edges, tau 3 us
vsrc  src   0     dc 1.2
rsrc  src   vout  10
cout  vout  0     300n
iload vout  0     pwl(0 0.1m 20u 0.1m 21u 5m 60u 5m 61u 1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 100u 0 200n
wrdata load_step.dat v(vout)
.endc
.end
