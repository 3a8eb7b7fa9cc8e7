.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss
bcode code vss v = (v(c0) > 0.9) + 2*(v(c1) > 0.9) + 4*(v(c2) > 0.9) + 8*(v(c3) > 0.9) + 16*(v(c4) > 0.9) + 32*(v(c5) > 0.9)
bladder tap vss v = v(vddq)*(0.55 + 0.30*v(code)/63)
rout tap vref 2k
cdecouple vref vss 20p
.ends vref_dac
