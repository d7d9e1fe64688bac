* mystic_rail release: pass gate released from vss with vout 150 mV high
.include benches/blocks.spice
.include benches/environment.spice

* device under test
xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail

* As in the gate recovery deck, but vout starts at 1.35 V, so the loop meets
* vout above 1.2 V with n1 at its windup bound and must catch it from there.
.ic v(xdut.gate)=0 v(vout)=1.35
* Newton's method needs more than the default 100 iterations for this point at
* some corners. If it still misses, ngspice falls back to a transient operating
* point that ignores the .ic lines, so the deck checks the start and prints no
* figure unless the gate starts at vss and vout where it was set.
.option itl1=3000
.control
tran 20n 60u
let start_gate = v(xdut.gate)[0]
let start_vout = v(vout)[0]
print start_gate start_vout
if abs(start_gate) > 0.01 | abs(start_vout - 1.35) > 0.01
  echo "error: the operating point missed the held state"
  quit 1
end
meas tran lowest_v min v(vout) from=0 to=60u
meas tran v_50us find v(vout) at=50u
let release_error_mv = abs(v_50us - 1.2)*1000
print lowest_v release_error_mv
.endc
.end
