* Oratank start-up testbench
.include fixture.spice
.param code=0 vt=0.25

vdd vdd 0 {vdd}
ven en_src 0 {vdd}

* kick, about 1 mV across the tank at 2 ns through a small capacitor
vkick kick 0 pwl(0 0 2n 0 2.05n 0.03)
ckick kick xdut.tank_p 0.1p

* Start from rest, with top and the tank's common mode held at their DC values
* during the transient's operating point. KLU finds that operating point at tt
* only with them held; the values come from the op below.
.param top_ic=0.9 cm_ic=0.46
.ic v(xdut.xcore.top)={top_ic} v(xdut.tank_p)={cm_ic} v(xdut.tank_n)={cm_ic}

.control
.include varactor_fix.spice
save xdut.tank_p xdut.tank_n xdut.xcore.top xdut.xcore.bias_filtered

* record the true operating point once, because no DC path joins the tank, the
* band bank or the varactor wells to the tail: it holds for every code and vtune
op
wrdata startup_op.txt v(xdut.xcore.bias_filtered)
let top_dc = v(xdut.xcore.top)
let cm_dc = (v(xdut.tank_p)+v(xdut.tank_n))/2
alterparam top_ic=$&top_dc
alterparam cm_ic=$&cm_dc

foreach band 0 7
  foreach tune 0.25 0.85
    alterparam code=$band
    alterparam vt=$tune
    reset
    source varactor_vj.spiceinit
    tran 2p 122n 0 4p
    wrdata startup_{$band}_{$tune}.txt v(xdut.tank_p)-v(xdut.tank_n) v(xdut.xcore.bias_filtered)
  end
end
.endc
