.subckt dqs_slice pad_p pad_n odt put0 put1 put2 put3 put4 put5
+ c0 c1 c2 c3 c4 c5 c6 swap clk_e clk_o vdd_dqs vddq vss

* TERMINATION
xodt_p0 pad_p odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xodt_p1 pad_p odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xodt_p2 pad_p odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xodt_p3 pad_p odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xodt_n0 pad_n odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xodt_n1 pad_n odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xodt_n2 pad_n odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xodt_n3 pad_n odt put0 put1 put2 put3 put4 put5 vddq vss pu_leg

* RECEIVER AND DELAY
xesd_p pad_p core_p vddq vss esd
xesd_n pad_n core_n vddq vss esd
xrx core_p core_n clk clkb vdd_dqs vss dqs_rx
xdly clk clkb c0 c1 c2 c3 c4 c5 c6 swap clk_e clk_o vdd_dqs vss dqs_dly
.ends dqs_slice
