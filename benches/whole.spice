* Oratank whole-circuit testbench
.include fixture.spice
.param code=4 vt=0.55

* supply ramp with en low, then en high once the bias has settled
.param t_en=2u t_meas={t_en+40n} t_stop={t_en+52n}
vdd vdd 0 pwl(0 0 20n {vdd})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})

* kick, 10 mV across the tank as en rises
vkick kick 0 pwl(0 0 {t_en} 0 {t_en+50p} 0.6)
ckick kick xdut.tank_p 0.1p

* window edges as nodes, so the control block can read them
vmeasure measure_start 0 {t_meas}
vstop measure_stop 0 {t_stop}
venable enable_time 0 {t_en}

.tran 400p {t_stop} 0 400p
.save v(clk_p) v(clk_n) v(div_p) v(vdd) i(vdd) v(xdut.xcore.tail_drain) v(xdut.xcore.bias_filtered)
.save v(measure_start) v(measure_stop) v(enable_time)

.control
.include varactor_fix.spice
run
let start = v(measure_start)[0]
let stop = v(measure_stop)[0]
let supply = vecmax(v(vdd))
let half = supply/2

* clock at the divide-by-2, over 10 divided periods
meas tran div_start when v(div_p)=$&half rise=1 td=$&start
meas tran div_end when v(div_p)=$&half rise=11 td=$&start
let fclk_ghz = 2*10/(div_end-div_start)/1e9
print fclk_ghz

* duty cycle of both outputs, high time over the mean of 20 periods
meas tran p_rise when v(clk_p)=$&half rise=1 td=$&start
meas tran p_rise_end when v(clk_p)=$&half rise=21 td=$&start
meas tran p_fall when v(clk_p)=$&half fall=1 td=$&p_rise
let duty_pct = 100*(p_fall-p_rise)*20/(p_rise_end-p_rise)
print duty_pct
meas tran n_rise when v(clk_n)=$&half rise=1 td=$&start
meas tran n_rise_end when v(clk_n)=$&half rise=21 td=$&start
meas tran n_fall when v(clk_n)=$&half fall=1 td=$&n_rise
let duty_pct = 100*(n_fall-n_rise)*20/(n_rise_end-n_rise)
print duty_pct

* draw from the IP's supply and the tail's headroom in oscillation
meas tran supply_current avg i(vdd) from=$&start to=$&stop
let total_mw = -supply_current*supply*1e3
print total_mw
meas tran tail_drain avg v(xdut.xcore.tail_drain) from=$&start to=$&stop
let vsd_tail_mv = (supply-tail_drain)*1e3
print vsd_tail_mv

* tail gate in the window against its settled value before en rises
let settled_at = v(enable_time)[0]-10n
meas tran gate_settled find v(xdut.xcore.bias_filtered) at=$&settled_at
meas tran gate_high max v(xdut.xcore.bias_filtered) from=$&start to=$&stop
meas tran gate_low min v(xdut.xcore.bias_filtered) from=$&start to=$&stop
let shift_up = abs(gate_high-gate_settled)
let shift_down = abs(gate_low-gate_settled)
let gate_shift_mv = 1e3*(shift_up+shift_down+abs(shift_up-shift_down))/2
print gate_shift_mv
.endc
