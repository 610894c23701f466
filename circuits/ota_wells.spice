.subckt ota_wells inp inn avdd vss

* WELL JUNCTIONS OF THE DRAWN CORE
* Magic extracts every well as a flat 0.12 fF/um2 to the substrate or deep n-well, with no
* junction and no leakage. These devices add the junctions and their leakage at the drawn areas
* and perimeters. The n-wells are then counted about twice in capacitance, which is pessimistic.
* The kit has no n-well to substrate model, so ps2dn stands in for every n-well.
* The p-well to deep n-well junctions are capacitors from the kit's pw2dn card at 0.55 V reverse,
* less what Magic already extracts. The card carries a series resistance of picoohms on its anode,
* which makes ngspice's matrix singular when the anode is a signal node. Their leakage is femtoamps.
cdpwp inp avdd 129f $ p-well of xmnp, 536 um2 and 197 um: 208 fF less 79 fF extracted
cdpwn inn avdd 53f $ p-well of xmnn, 263 um2 and 65 um: 92 fF less 39 fF extracted
xddnw vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1010 perim=133 $ deep n-well under both p-wells
xdnwp vss inp sky130_fd_pr__model__parasitic__diode_ps2dn area=423 perim=84 $ n-well of xmpp
xdnwn vss inn sky130_fd_pr__model__parasitic__diode_ps2dn area=646 perim=193 $ n-well of xmpn, which wraps xmpp's
xdnwh vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=352 perim=148 $ n-wells of xmhead (64 um2, 33 um) and the CM integrator's loads (289 um2, 115 um)

.ends ota_wells
