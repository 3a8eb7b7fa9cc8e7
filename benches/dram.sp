* DRAM bench model

* WRITE SIDE
* RZQ/4 as four legs
.subckt dram_odt pad vddq vss
r_leg1 vddq pad 240
r_leg2 vddq pad 240
r_leg3 vddq pad 240
r_leg4 vddq pad 240
c_pad pad vss 250f $ pad and ESD
.ends dram_odt

* READ SIDE
* The lane drives this pad from its own PWL source behind 40 ohm (RZQ/6). A 50 ps
* edge from 20 to 80 % is a linear PWL ramp of 83 ps from 0 to 100 %.
.subckt dram_pad pad vss
c_pad pad vss 250f $ pad and ESD
.ends dram_pad
