.subckt esd pad core vddq vss
rseries pad core 100
cpad pad vss 0.6p
ccore core vss 0.1p
.ends esd
