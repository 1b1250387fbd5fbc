* sky130_fd_sc_hd__dfrtp_4 RESET_B recovery_rising, RESET_B rising, D high, tt_025C_1v80, extracted view, offset sweep by hand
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
* Edge 0 at 20 ps sees RESET_B low. The measured edge starts at 1950 ps, its 50 % point is at 1958.333 ps.
* The high phase of 0.8 ns is close to the bench's. With 0.2 ns the CLK to Q delay near
* the recovery boundary came out 7 ps shorter. With RESET_B released 113 ps after CLK
* had fallen, the reference delay came out 0.17 ps longer. The bench's low phase of
* 1.74 ns gave the same delays as this one of 1.11 ns.
Vclk clk 0 pwl(0 0 20p 0 36.666667p 1.8 820p 1.8 836.666667p 0 1950p 0 1966.666667p 1.8)

* DATA
* RESET_B is low from the start and rises with its 50 % point at the offset before the clock's.
Vd d 0 1.8
Vreset_b reset_b 0 pwl(0 0 {1950p-offset} 0 {1950p-offset+ramp} 1.8)

X1 clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
Cload q 0 8.705f

.control
set num_threads=1
set numdgt=12
save v(clk) v(reset_b) v(q)
let step = 100e-15
let count = 8
let index = 0
let shift = 0
let stop = 0
let tran_stop = 0

* WINDOW
* RESET_B must rise after CLK has fallen.
if (centre gt 400e-12) | (centre lt -400e-12)
  echo Error: centre $&centre s lies outside -400 to 400 ps
  quit 1
end

* REFERENCE AT A LONG OFFSET
echo sweep reference
alterparam offset = 500e-12
reset
tran 0.125p 2.82n 0 0.125p
meas tran offset_run trig v(reset_b) val=0.9 rise=1 targ v(clk) val=0.9 rise=2
meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=1930p
meas tran q_before find v(q) at=1950p
meas tran q_end find v(q) at=2.808333n
print offset_run delay q_before q_end
destroy all

* SWEEP FROM THE PASS SIDE
* Q is watched until 850 ps after the later of the clock's 50 % point and the end of the RESET_B edge.
while index lt count
  let shift = centre + ((count - 1) / 2 - index) * step
  let stop = 1966.666667e-12 - shift
  if stop lt 1958.333333e-12
    let stop = 1958.333333e-12
  end
  let stop = stop + 850e-12
  let tran_stop = stop + 10e-12
  alterparam offset = $&shift
  reset
  echo sweep run $&index
  tran 0.125p $&tran_stop 0 0.125p
  meas tran offset_run trig v(reset_b) val=0.9 rise=1 targ v(clk) val=0.9 rise=2
  meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=1930p
  meas tran q_before find v(q) at=1950p
  meas tran q_end find v(q) at=$&stop
  print shift offset_run delay q_before q_end
  destroy all
  let index = index + 1
end
.endc
.end
