Window edges at every code
.param code=0 ten=1n en0=1 trelease=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
.include started.inc
Vload load_a 0 0
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo

.control
set wr_singlescale
set wr_vecnames
set edge_reach = 29

* Rebuild the circuit for each code, so that every sweep starts from its own
* operating point instead of the previous code's.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  set table = codes_{$c}
  .include edges.inc
end
.endc
.end
