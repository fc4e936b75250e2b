# vco_buf: clk_out duty off by 24 % at ss and 1.8 GHz

The first cut coupled each input to one slicer inverter biased at a replica's trip point
and followed it with plain DC-coupled inverters. At ss with a 0.15 V input at 1.8 GHz,
clk_out ran at 74 % duty and no longer swung rail to rail, and a 0.15 V input at 1 GHz
gave 53.8 %. Cause: at 1.8 GHz the slicer output is not limited, and at ss its midpoint sat
90 mV below the next inverter's trip (0.50 V against 0.59 V) because the large-signal
pull-down outruns the pull-up. Every following stage then sliced the wave off centre. A
single extra coupling stage was not enough, since the next unlimited stage shifted again.
Fix: four gain stages a side, each AC-coupled (38 fF) and biased at the replica's trip
through 30 kohm, with two-finger devices to cut drain capacitance. div_range now gives
49.9 to 50.7 % at 1 GHz and 1.8 GHz at tt, ss and ff with a 0.15 V input.
