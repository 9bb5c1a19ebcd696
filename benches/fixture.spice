* Oratank bench fixture
* The deck that includes this file drives the nodes vdd and en_src, and may set
* code (band, 0 to 7) and vt (tuning voltage) after the include.
.include ../cells/oratank.spice
.include div2.spice
.param code=4 vt=0.55 iref_ua=50
.param band2_level={floor(code/4)} band1_level={floor(code/2)-2*floor(code/4)} band0_level={code-2*floor(code/2)}

* device under test
xdut vdd 0 iref en trim1 trim0 band2 band1 band0 vtune clk_p clk_n oratank

* divide-by-2 loads on their own supply
vdiv vdd_div 0 {vdd}
xdiv_p clk_p div_p divb_p vdd_div 0 div2
xdiv_n clk_n div_n divb_n vdd_div 0 div2

* reference current, 1 Meg and 1 pF source
iref 0 iref {iref_ua*1u}
rref iref 0 1meg
cref iref 0 1p

* digital pins through 1 k, trim code 2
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
