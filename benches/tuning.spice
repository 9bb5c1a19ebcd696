* Oratank tuning range testbench
.include fixture.spice
.param code=0 vt=0.25

vdd vdd 0 {vdd}
ven en_src 0 {vdd}

* Start near the oscillating state: top and the tank's common mode at their
* oscillating averages, then a differential current kick to about full swing.
* Starting from rest moves top by about 0.1 V, and the tail's drain capacitance
* kicks the filtered gate by up to 7 mV, which the filter holds for 0.4 ms.
.param top_ic=0.9 cm_ic=0.46
.ic v(xdut.xcore.top)={top_ic} v(xdut.tank_p)={cm_ic} v(xdut.tank_n)={cm_ic}
ikick xdut.tank_n xdut.tank_p pwl(0 0 0.02n 40m 0.08n 40m 0.1n 0)

.control
.include varactor_fix.spice
save xdut.tank_p xdut.tank_n xdut.xcore.top xdut.xcore.bias_filtered band0 band1 band2
save xdut.xcore.a1 xdut.xcore.c1 xdut.xcore.a2 xdut.xcore.c2 xdut.xcore.a4 xdut.xcore.c4

* record the tail gate's true operating point once, because no DC path joins the
* tank, the band bank or the varactor wells to the tail: it holds at every code
op
wrdata tuning_op.txt v(xdut.xcore.bias_filtered)

* first run finds the oscillating averages of the first code
tran 2p 12n 0 4p
meas tran top_average avg v(xdut.xcore.top) from=6n to=12n
meas tran p_average avg v(xdut.tank_p) from=6n to=12n
meas tran n_average avg v(xdut.tank_n) from=6n to=12n
let cm_average = (p_average+n_average)/2
alterparam top_ic=$&top_average
alterparam cm_ic=$&cm_average

* Step vtune up in even codes and down in odd ones, so that each run starts from
* the averages of a neighbour at the same vtune. A start far from them kicks the
* tail's filtered gate through the tail's drain capacitance.
foreach band 0 1 2 3 4 5 6 7
  let odd = $band - 2*floor($band/2)
  if odd
    set tunes = ( 0.85 0.55 0.25 )
  else
    set tunes = ( 0.25 0.55 0.85 )
  end
  foreach tune $tunes
    alterparam code=$band
    alterparam vt=$tune
    reset
    source varactor_vj.spiceinit
    tran 2p 16n 0 4p
    wrdata tuning_{$band}_{$tune}.txt v(xdut.tank_p)-v(xdut.tank_n) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.top) v(xdut.xcore.bias_filtered)
    wrdata tuning_stress_{$band}_{$tune}.txt v(band0) v(band1) v(band2) v(xdut.xcore.a1) v(xdut.xcore.c1) v(xdut.xcore.a2) v(xdut.xcore.c2) v(xdut.xcore.a4) v(xdut.xcore.c4)

    * carry this run's averages to the next start
    meas tran top_average avg v(xdut.xcore.top) from=6n to=16n
    meas tran p_average avg v(xdut.tank_p) from=6n to=16n
    meas tran n_average avg v(xdut.tank_n) from=6n to=16n
    let cm_average = (p_average+n_average)/2
    alterparam top_ic=$&top_average
    alterparam cm_ic=$&cm_average
  end
end
.endc
