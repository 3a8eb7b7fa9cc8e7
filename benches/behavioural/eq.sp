.subckt eq in vref outp outn b0 b1 b2 lfeq_en vdd vss
ediff x vss in vref 1
rzero x y 1k
czero x y 0.8p
rpole y vss 400
cout y vss 50f
eoutp outp vss vol = '1.2 + 2.0*v(y)'
eoutn outn vss vol = '1.2 - 2.0*v(y)'
.ends eq
