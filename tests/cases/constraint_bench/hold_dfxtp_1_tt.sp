* sky130_fd_sc_hd__dfxtp_1 D hold_rising, D rising, tt_025C_1v80, extracted view, offset sweep by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
.include centre.inc
.temp 25

* The 0.01 ns 20 to 80 % index is a 16.666667 ps full swing on CLK and D.
.param ramp=16.666667p offset=0
.csparam centre={centre}

* SUPPLIES
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0

* CLOCK
* Edge 0 at 20 ps loads Q = 1. The measured edge starts at 2127 ps, its 50 % point is at 2135.333 ps.
Vclk clk 0 pwl(0 0 20p 0 36.666667p 1.8 420p 1.8 436.666667p 0 2127p 0 2143.666667p 1.8)

* DATA
* High through edge 0 and low from 983 ps, so that the measured edge captures 0. D falls
* 563 ps after CLK starts to fall and 1144 ps before the measured edge, as in the bench.
* With a low phase of 0.46 ns before the measured edge the hold came out 8 ps later.
* D rises again with its 50 % point at the offset after the clock's.
Vd d 0 pwl(0 1.8 983p 1.8 999.666667p 0 {2127p+offset} 0 {2127p+offset+ramp} 1.8)

X1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
Cload q 0 8.705f

.control
set num_threads=1
set numdgt=12
save v(clk) v(d) v(q)
let step = 25e-15
let count = 10
let index = 0
let shift = 0
let stop = 0
let tran_stop = 0

* WINDOW
* D must rise after it has fallen at 983 ps.
if (centre gt 350e-12) | (centre lt -350e-12)
  echo Error: centre $&centre s lies outside -350 to 350 ps
  quit 1
end

* REFERENCE AT A LONG OFFSET
echo sweep reference
alterparam offset = 400e-12
reset
tran 0.125p 3.31n 0 0.125p
meas tran offset_run trig v(clk) val=0.9 rise=2 targ v(d) val=0.9 rise=1
meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1 td=2107p
meas tran q_before find v(q) at=2127p
meas tran q_end find v(q) at=3.293667n
print offset_run delay q_before q_end
destroy all

* SWEEP FROM THE PASS SIDE
* Q is watched until 750 ps after the later of the clock's 50 % point and the end of the D edge.
while index lt count
  let shift = centre + ((count - 1) / 2 - index) * step
  let stop = 2143.666667e-12 + shift
  if stop lt 2135.333333e-12
    let stop = 2135.333333e-12
  end
  let stop = stop + 750e-12
  let tran_stop = stop + 10e-12
  alterparam offset = $&shift
  reset
  echo sweep run $&index
  tran 0.125p $&tran_stop 0 0.125p
  meas tran offset_run trig v(clk) val=0.9 rise=2 targ v(d) val=0.9 rise=1
  meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 fall=1 td=2107p
  meas tran q_before find v(q) at=2127p
  meas tran q_end find v(q) at=$&stop
  print shift offset_run delay q_before q_end
  destroy all
  let index = index + 1
end
.endc
.end
