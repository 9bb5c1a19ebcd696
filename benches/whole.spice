* Oratank whole-circuit testbench
.include fixture.spice
.param code=4 vt=0.55

* Nominal run: supply ramp with en low, then en high once the bias has settled.
* A mismatch sample starts instead from the operating point with en low at full
* supply, the state that the ramp settles to, and raises en after 10 ns.
.param settled=0 t_en=2u t_wait=40n t_read=12n
.param t_meas={t_en+t_wait} t_stop={t_meas+t_read}
vdd vdd 0 pwl(0 {settled*vdd} 20n {vdd})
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
.save v(xdut.tank_p) v(xdut.tank_n)
.save v(measure_start) v(measure_stop) v(enable_time)

.control
.include varactor_fix.spice

* Tell a mismatch sample from the nominal run by the threshold shift drawn for a
* divider load device, since both runs get the same seed option. The post script
* checks the choice against the sample number. Start a sample settled and read it
* over the cycles that the duty figure needs.
let drawn = @n.xdiv_p.xm1.nsg13_lv_pmos[delvto]
set start_kind = ramp
let div_periods = 10
set div_last = 11
if abs(drawn) > 0
  set start_kind = settled
  let div_periods = 5
  set div_last = 6
  alterparam settled=1
  alterparam t_en=10n
  alterparam t_read=6n
  reset
  source varactor_vj.spiceinit
end
run

let start = v(measure_start)[0]
let stop = v(measure_stop)[0]
let supply = vecmax(v(vdd))
let half = supply/2

* clock at the divide-by-2, over 10 divided periods, or 5 in a sample
meas tran div_start when v(div_p)=$&half rise=1 td=$&start
meas tran div_end when v(div_p)=$&half rise=$div_last td=$&start
let fclk_ghz = 2*div_periods/(div_end-div_start)/1e9
print fclk_ghz

* Write both clocks and the window; the post script reads the duty cycle from
* them, because a meas result keeps 7 digits (0.24 % of duty at 2 us).
wrdata whole_clocks.txt v(clk_p) v(clk_n)
let start_ns = start*1e9
let stop_ns = stop*1e9
echo "$&start_ns $&stop_ns $start_kind" > whole_window.txt

* draw from the IP's supply and the tail's headroom in oscillation
meas tran supply_current avg i(vdd) from=$&start to=$&stop
let total_mw = -supply_current*supply*1e3
print total_mw
meas tran tail_drain avg v(xdut.xcore.tail_drain) from=$&start to=$&stop
let vsd_tail_mv = (supply-tail_drain)*1e3
print vsd_tail_mv

* differential swing at the tank, half its peak to peak
let tank_difference = v(xdut.tank_p)-v(xdut.tank_n)
meas tran tank_pp pp tank_difference from=$&start to=$&stop
let swing_mv = tank_pp/2*1e3
print swing_mv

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
