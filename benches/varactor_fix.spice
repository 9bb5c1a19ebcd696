* Varactor well diode fix, for the varactors of the circuit as simulated
* The kit's dsubw card stops every transient above 52.47 C; its own fix raises vj
* to 0.3357 V. Source varactor_vj.spiceinit again after every reset.
shell rm -f varactor_vj.spiceinit
listing expand > varactor_listing.txt
shell PYTHONPATH=$ROOT python3 -m oratank.hot_varactor --listing varactor_listing.txt --out varactor_vj.spiceinit
source varactor_vj.spiceinit
