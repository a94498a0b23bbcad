* column: the CDS column, gain Cs/Cf = 4: the OTA (cells/ota.spice), the
* sampling caps Cs and feedback caps Cf (cap_mim_m3_1 7 um x 7 um units,
* about 100 fF: Cs = 4 units, Cf = 1 per side), the reset switches
* (cells/tg.spice) and the SC CMFB (cells/cmfb.spice).
*
* Pins
*   vina vinb    pixel lines (the pixel follower's outputs), CDS input =
*                (reset - signal) of vina minus that of vinb
*   outp outn    differential output (outp rises with the CDS input)
*   phi0 phi0b   init of the CMFB caps, first reset only
*   phi1e phi1eb early reset: opens first (bottom-plate sampling)
*   phi1 phi1b   reset: outputs to vco, CMFB caps refreshed
*   phi2 phi2b   amplify: CMFB caps switched in
*   vic          virtual-ground reset level (the OTA's input common mode)
*   vco          output common mode
*   ibias        reference current INTO this pin (the OTA's bias diode)
*   vdd vss      supply
*
* Internal nets a bench may probe by name (xCOL.gn ...): gn gp (virtual
* grounds), vcmfb (the CMFB node).
.subckt column vina vinb outp outn phi0 phi0b phi1e phi1eb phi1 phi1b phi2 phi2b
+ vic vco ibias vdd vss
xota gp gn outp outn vcmfb ibias vdd vss ota
* sampling caps Cs (4 units) from the pixel lines to the virtual grounds
xcsa1 vina gn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcsa2 vina gn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcsa3 vina gn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcsa4 vina gn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcsb1 vinb gp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcsb2 vinb gp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcsb3 vinb gp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcsb4 vinb gp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* feedback caps Cf: outp -> inverting side gn, outn -> gp
xcfa outp gn sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcfb outn gp sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* reset: virtual grounds to vic (early edge), outputs to vco
xsga gn  vic phi1e phi1eb vdd vss tg
xsgb gp  vic phi1e phi1eb vdd vss tg
xsoa outp vco phi1 phi1b vdd vss tg
xsob outn vco phi1 phi1b vdd vss tg
* SC CMFB; its reference level is the OTA's bias diode
xcmfb outp outn vcmfb ibias vco phi0 phi0b phi1 phi1b phi2 phi2b vdd vss cmfb
.ends column
