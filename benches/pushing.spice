* Oratank supply pushing testbench
.include fixture.spice
.param code=4 vt=0.55

* 40 mV step inside 1.14 to 1.26 V around the corner's supply
.param supply_low={min(max(vdd-0.02, 1.14), 1.22)} supply_step=0
vdd vdd 0 {supply_low+supply_step}
ven en_src 0 {supply_low+supply_step}

* Start near the oscillating state (see the tuning testbench). A tail gate
* kicked by 0.3 mV alone would move the frequency by about 0.4 MHz.
.param top_ic=0.9 cm_ic=0.46
.ic v(xdut.xcore.top)={top_ic} v(xdut.tank_p)={cm_ic} v(xdut.tank_n)={cm_ic}
ikick xdut.tank_n xdut.tank_p pwl(0 0 0.02n 40m 0.08n 40m 0.1n 0)

.control
.include varactor_fix.spice
save xdut.tank_p xdut.tank_n xdut.xcore.top xdut.xcore.bias_filtered
foreach step 0 0.04
  alterparam supply_step=$step

  * first run finds the oscillating averages
  reset
  source varactor_vj.spiceinit
  tran 2p 12n 0 2p
  meas tran top_average avg v(xdut.xcore.top) from=6n to=12n
  meas tran p_average avg v(xdut.tank_p) from=6n to=12n
  meas tran n_average avg v(xdut.tank_n) from=6n to=12n
  let cm_average = (p_average+n_average)/2
  alterparam top_ic=$&top_average
  alterparam cm_ic=$&cm_average

  * same fixed step in both measured runs, so the period error cancels
  reset
  source varactor_vj.spiceinit
  op
  wrdata pushing_op_{$step}.txt v(xdut.xcore.bias_filtered)
  tran 2p 22n 0 2p
  wrdata pushing_{$step}.txt v(xdut.tank_p)-v(xdut.tank_n) v(xdut.xcore.bias_filtered)
end
.endc
