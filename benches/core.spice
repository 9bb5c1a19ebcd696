* Oratank core testbench
.include div2.spice

* The buffer is not drawn, so it loads the core from its schematic netlist, as the
* divide-by-2 stages do. Listed as a cell without layout it would fail the row.
.subckt vco_buffer tank_p tank_n en clk_p clk_n vdd vss
.include ../build/cells/vco_buffer.spice
.ends vco_buffer

.param code=4 vt=0.55 iref_ua=50
.param band2_level={floor(code/4)} band1_level={floor(code/2)-2*floor(code/4)} band0_level={code-2*floor(code/2)}

* core, coil and buffer wired as in the whole circuit
xcore tank_p tank_n vtune band2 band1 band0 trim1 trim0 en iref vdd 0 vco_core
xcoil tank_p tank_n 0 coil
xbuf tank_p tank_n en clk_p clk_n vdd 0 vco_buffer
xwire_clk_p clk_p 0 cparasitic c=15f
xwire_clk_n clk_n 0 cparasitic c=15f

* divide-by-2 loads on their own supply
vdiv vdd_div 0 {vdd}
xdiv_p clk_p div_p divb_p vdd_div 0 div2
xdiv_n clk_n div_n divb_n vdd_div 0 div2

vdd vdd 0 {vdd}

* reference current, 1 Meg and 1 pF source
iref 0 iref {iref_ua*1u}
rref iref 0 1meg
cref iref 0 1p

* digital pins through 1 k: enabled, trim code 2, band code
ven en_src 0 {vdd}
ren en_src en 1k
rtrim1 vdd trim1 1k
rtrim0 trim0 0 1k
vband2 band2_src 0 {vdd*band2_level}
vband1 band1_src 0 {vdd*band1_level}
vband0 band0_src 0 {vdd*band0_level}
rband2 band2_src band2 1k
rband1 band1_src band1 1k
rband0 band0_src band0 1k

* loop filter output: 1 k with 220 pF at the pin
vtune vtune_src 0 {vt}
rtune vtune_src vtune 1k
ctune vtune 0 220p

* kick, about 10 mV across the tank through a small capacitor
vkick kick 0 pwl(0 0 0.5n 0 0.55n 0.6)
ckick kick tank_p 0.1p

* Start from rest, with top and the tank's common mode held at their DC values
* during the transient's operating point, which KLU finds at tt only so held
.param top_ic=0.9 cm_ic=0.46
.ic v(xcore.top)={top_ic} v(tank_p)={cm_ic} v(tank_n)={cm_ic}

.control
.include varactor_fix.spice

* take the DC values from a plain operating point
op
let top_dc = v(xcore.top)
let cm_dc = (v(tank_p)+v(tank_n))/2
alterparam top_ic=$&top_dc
alterparam cm_ic=$&cm_dc
reset
source varactor_vj.spiceinit

save tank_p tank_n
tran 2p 40n 0 4p
let tank = v(tank_p) - v(tank_n)

* swing in the two halves of the window
meas tran early_pp pp tank from=30n to=35n
meas tran late_pp pp tank from=35n to=40n
let swing_v = late_pp/2
let settle_pct = 100*abs(late_pp - early_pp)/late_pp
print swing_v settle_pct

* carrier over 16 whole periods, only from a steady oscillation
if swing_v < 0.3
  echo "core: no oscillation, f_osc_ghz not measured"
else
  if settle_pct > 2
    echo "core: the swing still moves, f_osc_ghz not measured"
  else
    meas tran period_start when tank=0 rise=1 td=30n
    meas tran period_end when tank=0 rise=17 td=30n
    let f_osc_ghz = 16/(period_end - period_start)/1e9
    print f_osc_ghz
  end
end
.endc
