* VCO core
* Pair, tail, varactors and band bank. The core is drawn, so it carries no
* estimated wire loads; the benches simulate its extracted netlist.
.subckt vco_core tank_p tank_n vtune band2 band1 band0 trim1 trim0 en iref vdd vss
xpair tank_p tank_n top vss vco_pair
xtail iref en trim1 trim0 top vdd vss vco_tail
xvar tank_p tank_n vtune vss vco_varactor
xbank tank_p tank_n band2 band1 band0 vdd vss vco_band_bank
.ends vco_core
