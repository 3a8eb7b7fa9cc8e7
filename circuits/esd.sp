.subckt esd pad core vddq vss

* PRIMARY CLAMPS
* Narrow stripes keep the full 150 um of perimeter for the zap current on 40 um2 of junction.
xdn_pad vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=150  $ 150 um of perimeter for the HBM current
xdp_pad pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=150  $ 150 um of perimeter, matches xdn_pad

* SERIES RESISTOR
xrs pad core vss sky130_fd_pr__res_high_po_5p73 l=1.36  $ 150 ohm at tt, 178 ohm at res high, under the 200 ohm limit

* SECONDARY CLAMPS
* The upper clamp is the drain junction of a gate-tied PMOS, not a pd2nw diode. Behind the series
* resistor a pd2nw diode a few tens of mV from zero bias stalls the transient on its time step
* whenever the pad sits high, at any area tried from 10 to 60 um2.
xdn_core vss core sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=26  $ secondary, carries only the current through xrs
xdp_core core vddq vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=20 as=1.16 pd=40 ps=8.58  $ 20 um2 ballasted drain as the junction, channel conducts above vddq plus a threshold

* WIRES
cw_pad pad vss 15f  $ 100 um strap from the bond pad past the clamps
cw_core core vss 10f  $ 70 um to the receiver inputs

.ends esd
