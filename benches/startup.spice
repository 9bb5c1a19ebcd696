* Oratank start-up testbench
.include fixture.spice
.param code=0 vt=0.2

vdd vdd 0 {vdd}
ven en_src 0 {vdd}

* kick, about 1 mV across the tank at 2 ns through a small capacitor
vkick kick 0 pwl(0 0 2n 0 2.05n 0.03)
ckick kick xdut.tank_p 0.1p

.control
.include varactor_fix.spice
save xdut.tank_p xdut.tank_n xdut.xcore.bias_filtered
foreach band 0 7
  foreach tune 0.2 0.9
    alterparam code=$band
    alterparam vt=$tune
    reset
    source varactor_vj.spiceinit

    * record the true operating point of the tail gate
    op
    wrdata startup_op_{$band}_{$tune}.txt v(xdut.xcore.bias_filtered)

    tran 2p 122n 0 4p
    wrdata startup_{$band}_{$tune}.txt v(xdut.tank_p)-v(xdut.tank_n) v(xdut.xcore.bias_filtered)
  end
end
.endc
