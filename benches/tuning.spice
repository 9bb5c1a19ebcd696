* Oratank tuning range testbench
.include fixture.spice
.param code=0 vt=0.2

vdd vdd 0 {vdd}
ven en_src 0 {vdd}

* kick, 10 mV across the tank through a small capacitor
vkick kick 0 pwl(0 0 0.5n 0 0.55n 0.6)
ckick kick xdut.tank_p 0.1p

.control
save xdut.tank_p xdut.tank_n
foreach band 0 1 2 3 4 5 6 7
  foreach tune 0.2 0.9
    alterparam code=$band
    alterparam vt=$tune
    reset
    .include hot_varactor.spice
    tran 2p 34n 0 4p
    wrdata tuning_{$band}_{$tune}.txt v(xdut.tank_p)-v(xdut.tank_n)
  end
end
.endc
