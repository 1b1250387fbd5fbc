* sky130_fd_sc_hd__dfrtp_4 RESET_B removal_rising, RESET_B rising, D high, tt_025C_1v80, extracted view, offset sweep by hand
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/sky130_fd_sc_hd__dfrtp_4.spice
.include centre.inc
.temp 25

* KLU runs this cell in about 60 % of the time of the default solver, with the same
* CLK to Q delay to seven digits at four long offsets.
.options klu

* The 0.01 ns 20 to 80 % index is a 16.666667 ps full swing on CLK and RESET_B.
.param ramp=16.666667p offset=0
.csparam centre={centre}

* SUPPLIES
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0

* CLOCK
* Edge 0 at 20 ps loads Q = 1. The measured edge starts at 2690 ps, its 50 % point is at 2698.333 ps.
Vclk clk 0 pwl(0 0 20p 0 36.666667p 1.8 420p 1.8 436.666667p 0 2690p 0 2706.666667p 1.8)

* DATA
* D is high throughout. RESET_B is high through edge 0 and asserted from 920 ps, 500 ps
* after CLK starts to fall and 1770 ps before the measured edge. The bench asserts it
* 877 ps after CLK starts to fall, which gave the same figures within 0.001 ps. With
* reset asserted 180 ps after CLK started to fall, the removal came out more than 3 ps
* larger. With reset held from before edge 0, so that the clock toggled under it, the
* removal came out 76 ps smaller. RESET_B rises with its 50 % point at the offset
* after the clock's.
Vd d 0 1.8
Vreset_b reset_b 0 pwl(0 1.8 920p 1.8 936.666667p 0 {2690p+offset} 0 {2690p+offset+ramp} 1.8)

X1 clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
Cload q 0 8.705f

.control
set num_threads=1
set numdgt=12
save v(clk) v(reset_b) v(q)
let step = 160e-15
let count = 8
let index = 0
let shift = 0
let stop = 0
let tran_stop = 0

* WINDOW
* RESET_B must rise after it has been asserted at 920 ps.
if (centre gt 400e-12) | (centre lt -400e-12)
  echo Error: centre $&centre s lies outside -400 to 400 ps
  quit 1
end

* REFERENCE AT A LONG OFFSET
echo sweep reference
alterparam offset = 500e-12
reset
tran 0.125p 4.04n 0 0.125p
meas tran offset_run trig v(clk) val=0.9 rise=2 targ v(reset_b) val=0.9 rise=1
meas tran q_peak max v(q) from=2670p to=4.026667n
meas tran q_before find v(q) at=2690p
meas tran q_end find v(q) at=4.026667n
print offset_run q_peak q_before q_end
destroy all

* SWEEP FROM THE PASS SIDE
* Q is watched until 820 ps after the later of the clock's 50 % point and the end of the
* RESET_B edge, because a release just after the clock can let D through late.
while index lt count
  let shift = centre + ((count - 1) / 2 - index) * step
  let stop = 2706.666667e-12 + shift
  if stop lt 2698.333333e-12
    let stop = 2698.333333e-12
  end
  let stop = stop + 820e-12
  let tran_stop = stop + 10e-12
  alterparam offset = $&shift
  reset
  echo sweep run $&index
  tran 0.125p $&tran_stop 0 0.125p
  meas tran offset_run trig v(clk) val=0.9 rise=2 targ v(reset_b) val=0.9 rise=1
  meas tran q_peak max v(q) from=2670p to=$&stop
  meas tran q_before find v(q) at=2690p
  meas tran q_end find v(q) at=$&stop
  print shift offset_run q_peak q_before q_end
  destroy all
  let index = index + 1
end
.endc
.end
