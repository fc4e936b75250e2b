# vco_core: varactor C-V step at the top of the control window

With every varactor gate biased at 0.83 VDD through its rppd, f rose only 9 MHz from
vi = vlo to vmid and 40 MHz from vmid to vhi (code 0, tt): K_I was high near vmid and the
lower half of the window was dead. Cause: the NMOS varactor's step spans only about 0.15 V
of gate-to-channel voltage (0.3-0.45 V), and the swing coupled onto its gate moves the
average further up, so the step sat near vi = 0.65 V. Fix: each group is split into two
halves with their own coupling caps, one biased at 0.79 VDD and one at 0.58 VDD from one
rppd divider (10 uA), so the two steps sit near the two ends of the window.
