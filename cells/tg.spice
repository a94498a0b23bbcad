* tg: transmission gate of kit devices, the column's switch.
*
* Pins
*   a b      the two sides
*   ph phb   the phase (nfet gate, on when high) and its complement (pfet gate)
*   vdd vss  the bodies: the pfet's n-well at vdd, the nfet at vss
*
* L = 0.5 um: at 125 C a 0.15 um switch leaks the virtual-ground charge away
* (3.7 % gain error at ff 125 C). Standard-VT devices: at 1.35 V and -40 C a
* mid-rail TG barely conducts (README, "What the held phase does not see").
.subckt tg a b ph phb vdd vss
xn a ph  b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
xp a phb b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ends tg
