# bias: a sink with wide fingers drew 40 % more than its unit count

The vref follower's sink, mirrored from the 1 um reference fingers, was drawn as 120 um in
24 fingers of 5 um and drew about 210 uA instead of 150 uA (bias_ma 0.37 mA, bias_zout
at tt). Cause: the threshold voltage depends on finger width, so a 5 um finger carries more
current per micron than the 1 um unit it copies. Fix: every mirror device in `bias` uses the
unit's finger width (1 um) and repeats it with ng; the sink is 120 fingers of 1 um and draws
150 uA (bias_ma 0.31 mA).
