* Varactor substrate diode above 52 C
* The kit's sg13_hv_svaricap leaves tlevc of its well diode at 0, so ngspice
* drives the junction potential through zero at 52.5 C and every transient
* stops at its first point. Set tlevc = 1 on each varactor, as the kit's later
* models do, after every reset.
let varactor = 1
while varactor <= 18
  altermod xdut.xcore.xvar.xcv$&varactor:dsubw tlevc=1
  let varactor = varactor + 1
end
