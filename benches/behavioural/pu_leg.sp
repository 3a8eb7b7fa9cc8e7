.subckt pu_leg pad en t0 t1 t2 t3 t4 t5 vddq vss
sleg vddq mid en vss leg_switch
rleg mid pad 240
cdrain pad vss 25f
.model leg_switch sw(vt=0.9 vh=0.05 ron=1m roff=1g)
.ends pu_leg
