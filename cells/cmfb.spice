* cmfb: switched-capacitor common-mode feedback (Castello & Gray, "Low-Power
* Low-Voltage High Performance Switched-Capacitor Filter", section 3.3;
* Senderowicz's form), cap_mim_m3_1 5 um x 5 um (about 50 fF each).
*
* Pins
*   outp outn  the OTA outputs it senses
*   vcmfb      its output: the gate of the OTA's common-mode sinks
*   vref       the level vcmfb takes when the outputs sit at vco (the OTA's
*              ibias pin: its sinks mirror that diode)
*   vco        the output common mode wanted
*   phi0 phi0b init, first reset only: C1, C2 take vco - vref
*   phi1 phi1b reset: C1a, C2a refreshed to vco - vref
*   phi2 phi2b amplify: C1a, C2a in parallel with C1, C2
*   vdd vss    switch bodies
*
* C1, C2 sense the outputs onto vcmfb; C1a, C2a carry the reference charge
* in from the reset phase, once a row.
.subckt cmfb outp outn vcmfb vref vco phi0 phi0b phi1 phi1b phi2 phi2b vdd vss
xc1  outp vcmfb sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc2  outn vcmfb sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc1a c1at c1ab sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xc2a c2at c2ab sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xs1a c1at vco   phi1 phi1b vdd vss tg
xs1b c1ab vref  phi1 phi1b vdd vss tg
xs1c c1at outp  phi2 phi2b vdd vss tg
xs1d c1ab vcmfb phi2 phi2b vdd vss tg
xs2a c2at vco   phi1 phi1b vdd vss tg
xs2b c2ab vref  phi1 phi1b vdd vss tg
xs2c c2at outn  phi2 phi2b vdd vss tg
xs2d c2ab vcmfb phi2 phi2b vdd vss tg
xs0  vcmfb vref phi0 phi0b vdd vss tg
.ends cmfb
