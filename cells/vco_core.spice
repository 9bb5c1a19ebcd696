* VCO core
* Pair, tail, varactors and band bank. The cparasitic loads are estimated wire
* loads of the schematic and come out once the core is drawn.
.subckt vco_core tank_p tank_n vtune band2 band1 band0 trim1 trim0 en iref vdd vss
xpair tank_p tank_n top vss vco_pair
xtail iref en trim1 trim0 top vdd vss vco_tail
xvar tank_p tank_n vtune vss vco_varactor
xbank tank_p tank_n band2 band1 band0 vdd vss vco_band_bank

* estimated wire loads
xwire_p tank_p vss cparasitic c=40f
xwire_n tank_n vss cparasitic c=40f
xwire_top top vss cparasitic c=60f
.ends vco_core
