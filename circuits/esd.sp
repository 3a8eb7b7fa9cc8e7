.subckt esd pad core vddq vss

* PRIMARY CLAMPS
xdn_pad vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=150  $ 150 um of perimeter for the HBM current, 59 fF
xdp_pad pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=150  $ 150 um of perimeter, 45 fF

* SERIES RESISTOR
xrs pad core vss sky130_fd_pr__res_high_po_5p73 l=1.36  $ 150 ohm at tt, 178 ohm at res high, under the 200 ohm limit

* SECONDARY CLAMPS
* Keep the core pd2nw diode at 20 um2 or more. At 10 um2 the driver transient stalls on its
* time step whenever the pad sits high for a few bits.
xdn_core vss core sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=26  $ secondary, carries only the current through xrs
xdp_core core vddq sky130_fd_pr__diode_pd2nw_05v5 area=20 perim=40  $ 20 um2 for the time-step hazard above

* WIRES
cw_pad pad vss 15f  $ 100 um strap from the bond pad past the clamps
cw_core core vss 10f  $ 70 um to the receiver inputs

.ends esd
