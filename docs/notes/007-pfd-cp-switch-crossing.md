# Detector and pump: steering switches break before make

With equal output inverters on up, upb, dn and dnb, the pump's steering pairs
were both off for part of every edge: a PMOS switch, its source near the
output plus 0.1 V, is off while its gate is at VDD/2, and an NMOS switch
likewise. The cascode drains floated and dumped their charge into the output
or the dummy unevenly: -2.3 fC per reference cycle at vmid, tt, that is
+77 ps of static phase error.

Fix: the detector's final inverters are skewed. up and upb have a strong NMOS
(crossing low, so the PMOS pair makes before it breaks), dn and dnb a strong
PMOS (crossing high, for the NMOS pair). The net charge at vmid, tt fell to
-0.02 fC per cycle (under 1 ps); pfd_cp prints the residue at vlo, vmid, vhi.
