* Oratank LC VCO
* The coil subcircuit comes from models/coil.lib.
.include vco_core.spice

.subckt oratank vdd vss iref en trim1 trim0 band2 band1 band0 vtune clk_p clk_n
xcore tank_p tank_n vtune band2 band1 band0 trim1 trim0 en iref vdd vss vco_core
xcoil tank_p tank_n vss coil
xbuf tank_p tank_n en clk_p clk_n vdd vss vco_buffer

* estimated wire loads
xwire_clk_p clk_p vss cparasitic c=15f
xwire_clk_n clk_n vss cparasitic c=15f
.ends oratank
