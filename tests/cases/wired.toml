# The whole VCO with the tank wiring's estimated R and L on the extracted core
include = "signoff/oratank.limits.toml"
name = "wired"

# Groups of tank capacitance on: code7 (all) for the slow corner's low band end and
# start-up, code0 (no band unit) for the fast corner's high band end
[vars]
state = "code7"

[library]
cells = ["vco_core", "vco_buffer"]
schematic = "build/cells/{cell}.spice"

# make wired writes this netlist from the extracted core and the kit-rule script's estimate
[[cell]]
name = "vco_core"
layout = "build/layout/vco_core.gds"
extracted = "build/extracted/wired/vco_core.spice"
bench = "tuning"
reason = "an oscillator core has no logic; the band, start-up and phase-noise rows judge it"

[[cell]]
name = "vco_buffer"
bench = "whole"
reason = "an analog clock buffer; the clock and its duty cycle judge it"

# Same solver settings as signoff/oratank.toml, with the coil that make wired writes: the
# lumped coil behind the strap inductance that the wiring estimate gives each pin at that state
[spice]
options = "reltol=1e-4 method=gear klu rshunt=1e12"
include = ["build/extracted/wired/coil_$state.lib"]
osdi = ["build/models/oratank.osdi"]

[[bench]]
name = "startup"
deck = "benches/startup.spice"
post = "python3 -m oratank.measure startup"

[[bench]]
name = "tuning"
deck = "benches/tuning.spice"
post = "python3 -m oratank.measure tuning"

[[spec]]
name = "device_stress"
figure = "tuning.stress_max_v"
max = 1.5
unit = "V"
about = "Largest voltage across two terminals of the band switches and the cross-coupled pair"

[[spec]]
name = "tuning_gate_shift"
figure = "tuning.gate_shift_mv"
max = 1
unit = "mV"
about = "Tail gate shift from its DC value over the tuning testbench's window"
