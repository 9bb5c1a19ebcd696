* Oratank enable testbench
.include ../cells/oratank.spice

* The tail alone runs from its schematic, since the drawn core is extracted flat.
.subckt vco_tail iref en trim1 trim0 top vdd vss
.include ../build/cells/vco_tail.spice
.ends vco_tail
.param top_hold=0.84 iref_ua=50

* Both tails start at their operating points: the one under test with en low,
* the reference with en high, so the reference is the settled tail current.
vdd vdd 0 {vdd}

* tail under test: high 1 to 2 us, low 2 to 3 us, high from 3 us
ven en_src 0 pwl(0 0 1u 0 1.00005u {vdd} 2u {vdd} 2.00005u 0 3u 0 3.00005u {vdd})
ren en_src en 1k
iref 0 iref {iref_ua*1u}
rref iref 0 1meg
cref iref 0 1p
rtrim1 vdd trim1 1k
rtrim0 trim0 0 1k
xtail iref en trim1 trim0 top vdd 0 vco_tail
vtop hold 0 {top_hold}
rtop top hold 10

* reference tail with en high, settled at the operating point
iref_ref 0 iref_ref {iref_ua*1u}
rref_ref iref_ref 0 1meg
cref_ref iref_ref 0 1p
xtail_ref iref_ref vdd trim1 trim0 top_ref vdd 0 vco_tail
vtop_ref hold_ref 0 {top_hold}
rtop_ref top_ref hold_ref 10

* power-up: supply and reference ramp in 20 ns, en follows the supply
vramp vdd_ramp 0 pwl(0 0 20n {vdd})
ren_up vdd_ramp en_up 1k
iref_up 0 iref_up pwl(0 0 20n {iref_ua*1u})
rref_up iref_up 0 1meg
cref_up iref_up 0 1p
rtrim1_up vdd_ramp trim1_up 1k
rtrim0_up trim0_up 0 1k
xtail_up iref_up en_up trim1_up trim0_up top_up vdd_ramp 0 vco_tail
vtop_up hold_up 0 {top_hold}
rtop_up top_up hold_up 10

* whole IP held off: both clock outputs must stay low
iref_off 0 iref_off {iref_ua*1u}
rref_off iref_off 0 1meg
cref_off iref_off 0 1p
ren_off en_off 0 1k
xdut vdd 0 iref_off en_off trim1 trim0 vdd 0 0 vtune clk_p clk_n oratank
vtune vtune_src 0 0.55
rtune vtune_src vtune 1k
ctune vtune 0 220p
vdiv vdd_div 0 {vdd}
xload_p clk_p div_p divb_p vdd_div 0 div2
xload_n clk_n div_n divb_n vdd_div 0 div2
.include div2.spice

.tran 2n 13.2u 0 2n
.save i(vtop) i(vtop_ref) i(vtop_up) v(xtail.bypass) v(clk_p) v(clk_n) v(vdd)

.control
.include varactor_fix.spice
run

* tail current error after re-enable, against the settled tail
let error = 100*(i(vtop)-i(vtop_ref))/i(vtop_ref)
let half = vecmax(v(vdd))/2
meas tran bypass_open when v(xtail.bypass)=$&half fall=1 td=3.01u
let first_sample = bypass_open+1u
meas tran error_1us find error at=$&first_sample
meas tran error_window find error at=3.04u
meas tran error_10us find error at=13u
let enable_error_1us_pct = abs(error_1us)
let enable_error_window_pct = abs(error_window)
let enable_error_10us_pct = abs(error_10us)
print enable_error_1us_pct enable_error_window_pct enable_error_10us_pct

* tail current error 10 us after the supply is up, en following the supply
let error_up = 100*(i(vtop_up)-i(vtop_ref))/i(vtop_ref)
meas tran error_powerup find error_up at=10.02u
let powerup_error_10us_pct = abs(error_powerup)
print powerup_error_10us_pct

* outputs while off, after the supply ramp
meas tran clk_p_peak max v(clk_p) from=0 to=13u
meas tran clk_n_peak max v(clk_n) from=0 to=13u
let clk_off_mv = 1e3*clk_p_peak
print clk_off_mv
let clk_off_mv = 1e3*clk_n_peak
print clk_off_mv
.endc
