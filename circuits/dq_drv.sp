.subckt dq_drv pad d oe odt put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5
+ vdd_tx vddq vss
xpre d oe odt pu_a pu_b pd_en vdd_tx vss predrv
xpu0 pad pu_a put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xpu1 pad pu_a put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xpu2 pad pu_a put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xpu3 pad pu_a put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xpu4 pad pu_b put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xpu5 pad pu_b put0 put1 put2 put3 put4 put5 vddq vss pu_leg
xpd0 pad pd_en pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vddq vss pd_leg
xpd1 pad pd_en pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vddq vss pd_leg
xpd2 pad pd_en pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vddq vss pd_leg
xpd3 pad pd_en pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vddq vss pd_leg
xpd4 pad pd_en pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vddq vss pd_leg
xpd5 pad pd_en pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vddq vss pd_leg
.ends dq_drv
