* Divide-by-16 feedback divider

.subckt div16 vdd vss clk fb
* four toggle stages, rising edge
xs1 vdd vss clk d2 tspc_div2
xs2 vdd vss d2 d4 tspc_div2
xs3 vdd vss d4 d8 tspc_div2
xs4 vdd vss d8 fb tspc_div2

* wire estimates, abutted stages
xc2 d2 vss cparasitic C=2f
xc4 d4 vss cparasitic C=2f
xc8 d8 vss cparasitic C=2f
* fb runs to the detector
xcfb fb vss cparasitic C=10f
.ends div16
