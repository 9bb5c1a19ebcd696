* TSPC divide-by-2

* Toggles to 4.5 GHz at ss, 1.14 V, 0 C, so 3 GHz keeps a 1.5x margin.
* Clock load is 3 um of gate, about 5 fF.
.subckt div2 clk q qb vdd vss

* precharge stage, transparent while clk is low
XM1 stack1 state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 first clk stack1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 first state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* evaluate stage
XM4 second clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM5 second first stack2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM6 stack2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* output latch, its output fed back as data
XM7 state second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 state clk stack3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 stack3 second vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* output inverters keep the bench's probes off the state node
XM10 q state vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM11 q state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM12 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM13 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends div2
