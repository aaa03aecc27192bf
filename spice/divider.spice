* Feedback divider, prescaler and 2/3 chain

* Divide in_p/in_n by 2 x (8 + 4 p2 + 2 p1 + p0), fb is the last cell output
.subckt divider in_p in_n p2 p1 p0 fb vdd vss
Xprescaler in_p in_n half vdd vss prescaler
Cwire0 half vss 5f
Xchain half p2 p1 p0 fb vdd vss divider_chain
.ends divider

* Divide clk by 8 + 4 p2 + 2 p1 + p0
.subckt divider_chain clk p2 p1 p0 fb vdd vss

* First cell runs at up to 4.3 GHz, so it is the faster variant
Xcell0 clk p0 mod1 mod0 out0 vdd vss div23_fast
Cwire1 out0 vss 3f
Cwire2 mod1 vss 2f
Xcell1 out0 p1 mod2 mod1 out1 vdd vss div23
Cwire3 out1 vss 3f
Cwire4 mod2 vss 2f

* Last cell has its modulus input tied high
Xcell2 out1 p2 vdd mod2 fb vdd vss div23
.ends divider_chain
