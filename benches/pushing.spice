* Oratank supply pushing testbench
.include fixture.spice
.param code=4 vt=0.55

* 40 mV step inside 1.14 to 1.26 V around the corner's supply
.param supply_low={min(max(vdd-0.02, 1.14), 1.22)} supply_step=0
vdd vdd 0 {supply_low+supply_step}
ven en_src 0 {supply_low+supply_step}

* kick, 10 mV across the tank
vkick kick 0 pwl(0 0 0.5n 0 0.55n 0.6)
ckick kick xdut.tank_p 0.1p

.control
save xdut.tank_p xdut.tank_n
foreach step 0 0.04
  alterparam supply_step=$step
  reset
  .include hot_varactor.spice

  * same fixed step in both runs, so the period error cancels
  tran 2p 40n 0 2p
  wrdata pushing_{$step}.txt v(xdut.tank_p)-v(xdut.tank_n)
end
.endc
