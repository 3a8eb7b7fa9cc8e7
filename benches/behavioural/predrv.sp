.subckt predrv d oe odt pu_a pu_b pd vdd vss
bpu_a pu_a vss v = v(vdd)*((v(oe) > 0.9) ? (v(d) > 0.9) : (v(odt) > 0.9))
bpu_b pu_b vss v = v(vdd)*((v(oe) > 0.9) && (v(d) > 0.9))
bpd pd vss v = v(vdd)*((v(oe) > 0.9) && (v(d) < 0.9))
.ends predrv
