* sky130_fd_sc_hd__dfxtp_1 D setup_rising, D rising, tt_025C_1v80, extracted view, offset sweep by hand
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
* Edge 0 at 20 ps loads Q = 0. The measured edge starts at 1950 ps, its 50 % point is at 1958.333 ps.
* The high phase of 0.8 ns and the low phase of 1.11 ns are close to the bench's. With a
* low phase of 0.46 ns the reference delay came out 0.5 ps shorter and the setup 0.2 ps larger.
Vclk clk 0 pwl(0 0 20p 0 36.666667p 1.8 820p 1.8 836.666667p 0 1950p 0 1966.666667p 1.8)

* DATA
* Rises with its 50 % point at the offset before the clock's.
Vd d 0 pwl(0 0 {1950p-offset} 0 {1950p-offset+ramp} 1.8)

X1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
Cload q 0 8.705f

.control
set num_threads=1
set numdgt=12
save v(clk) v(d) v(q)
let step = 25e-15
let count = 12
let index = 0
let shift = 0
let stop = 0
let tran_stop = 0

* WINDOW
* D must start to rise after CLK has fallen.
if (centre gt 350e-12) | (centre lt -350e-12)
  echo Error: centre $&centre s lies outside -350 to 350 ps
  quit 1
end

* REFERENCE AT A LONG OFFSET
echo sweep reference
alterparam offset = 400e-12
reset
tran 0.125p 2.72n 0 0.125p
meas tran offset_run trig v(d) val=0.9 rise=1 targ v(clk) val=0.9 rise=2
meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=1930p
meas tran q_before find v(q) at=1950p
meas tran q_end find v(q) at=2.708333n
print offset_run delay q_before q_end
destroy all

* SWEEP FROM THE PASS SIDE
* Q is watched until 750 ps after the later of the clock's 50 % point and the end of the D edge.
while index lt count
  let shift = centre + ((count - 1) / 2 - index) * step
  let stop = 1966.666667e-12 - shift
  if stop lt 1958.333333e-12
    let stop = 1958.333333e-12
  end
  let stop = stop + 750e-12
  let tran_stop = stop + 10e-12
  alterparam offset = $&shift
  reset
  echo sweep run $&index
  tran 0.125p $&tran_stop 0 0.125p
  meas tran offset_run trig v(d) val=0.9 rise=1 targ v(clk) val=0.9 rise=2
  meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=1930p
  meas tran q_before find v(q) at=1950p
  meas tran q_end find v(q) at=$&stop
  print shift offset_run delay q_before q_end
  destroy all
  let index = index + 1
end
.endc
.end
