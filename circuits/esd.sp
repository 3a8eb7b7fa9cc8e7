.subckt esd pad core vddq vss

* PRIMARY CLAMPS
* Narrow stripes keep the full 150 um of perimeter for the zap current on 40 um2 of junction.
xdn_pad vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=150  $ 150 um of perimeter for the HBM current
* The upper clamp is the kit's ESD diode cell. The plain pd2nw_05v5 model carries a 600e-12 ohm
* internal series resistance that Newton cannot settle between two moving nodes.
xdp_pad pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=26 perim=150  $ the cell scales area by 1.54, so 40 um2 of junction as before, 150 um of perimeter

* SERIES RESISTOR
xrs pad core vss sky130_fd_pr__res_high_po_5p73 l=1.36  $ 150 ohm at tt, 178 ohm at res high, under the 200 ohm limit

* SECONDARY CLAMPS
* The upper clamp is the drain junction of a gate-tied PMOS. A plain pd2nw_05v5 diode here stalled
* the transient whenever the pad sat high, through the same internal resistance as at the pad.
xdn_core vss core sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=26  $ secondary, carries only the current through xrs
xdp_core core vddq vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=20 as=1.16 pd=40 ps=8.58  $ 20 um2 ballasted drain as the junction, channel conducts above vddq plus a threshold

* WIRES
cw_pad pad vss 15f  $ 100 um strap from the bond pad past the clamps
cw_core core vss 10f  $ 70 um to the receiver inputs

.ends esd
