* output stage of sky130_fd_sc_hd__dfrtp_4 alone, four pfet_01v8_hvt W=1 and four nfet_01v8 W=0.65 as extracted, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8 cload=1e-15

* SUPPLY AND GATE
* The gate steps in 10 ps, so the output edges show the devices and no earlier stage.
Vpwr vpwr 0 {vdd}
Vin in 0 pwl(0 {vdd} 1n {vdd} 1.01n 0 16n 0 16.01n {vdd})

* DEVICES ON Q
X6 vpwr in q vpwr sky130_fd_pr__pfet_01v8_hvt ad=0.305 pd=2.61 as=0.135 ps=1.27 w=1 l=0.15
X9 q in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X10 vpwr in q vpwr sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X21 q in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X12 q in 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X25 0 in q 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X26 0 in q 0 sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.08775 ps=0.92 w=0.65 l=0.15
X33 q in 0 0 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
Cload q 0 {cload}

.control
set num_threads=1
foreach load 25.69e-15 75.79e-15 223.6e-15
  alterparam cload=$load
  reset
  tran 0.5p 32n
  meas tran rise20 when v(q)=0.36 rise=1
  meas tran rise80 when v(q)=1.44 rise=1
  meas tran fall80 when v(q)=1.44 fall=1
  meas tran fall20 when v(q)=0.36 fall=1
  let rise_ps = (rise80 - rise20) * 1e12
  let fall_ps = (fall20 - fall80) * 1e12
  echo output_stage load $load rise_ps $&rise_ps fall_ps $&fall_ps
end
.endc
.end
