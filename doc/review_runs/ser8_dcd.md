# Serialiser duty cycle into the real pre-driver (D4)

The ser8 deck (benches/ser8_tran.sp) now drives the whole write driver of the slice, dq_drv with its
predrv and twelve legs at trim code 32, into the DRAM's 60 Ω termination. Before, its output carried one
inverter of about 20 fF in place of the predrv input of about 80 fF. The deck was run by
`make ser8-dcd` at the three corners (schematic, 24 ns of a 1 GHz clock pattern a polarity).

| corner | high minus low, even bits high (ps) | high minus low, odd bits high (ps) | DCD (ps) | delay from tclk (ps) |
|---|---|---|---|---|
| tt | −7.5 | −14.4 | 7.2 | 118 |
| ss_hot | −8.2 | −16.5 | 8.3 | 150 |
| ff_cold | −9.1 | −13.5 | 6.8 | 94 |

DCD is half the worst difference between the high and low widths of the clock pattern, which is how
far each edge sits from its ideal place. It is within the 10 ps budget at every corner. The heavier
load made the lows longer than the highs by 4 ps more at ss_hot (16.5 ps against 12.1 ps before).
