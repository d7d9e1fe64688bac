* lead-lag divider from vin to vout, writes psrr.dat
* 40 dB below 100 kHz, a zero at 100 kHz and a pole at 10 MHz
vin   vin   0     dc 0 ac 1
r1    vin   vout  99k
c1    vin   vout  16.0766p
r2    vout  0     1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100 100meg
wrdata psrr.dat v(vout)
.endc
.end
