# DQS block run on a 25 dB board

The block runs measure the DQS path at code 0 from the DRAM through each channel that is read. The
run starts both DQS sources at their mean level split by 2 % of VDDQ, sets swap part way through and
counts two clock rises in each swap state. We ran it through a board that the channel generator
makes at 25 dB, at ss_hot, where the first edges through the board are smallest and slowest.

The board is the standard socketed channel with 1.12 m of board (tests/cases/chan_25db.sp, made by
`make test-cases`): 24.95 dB at 1 GHz between 50 Ω ports, 8.04 ns of line and 8.27 ns of group
delay as the block runs find it from the netlist.

## Run

Schematic, ss_hot, one ngspice process at a time, commit 6386a55:

    python3 benches/blocks.py --corner ss_hot --dqs-channel tests/cases/chan_25db.sp --folder build/blocks/ss_hot_25db

The command runs ZQ calibration and then the DQS path alone (the read, VREF, slicer and code-stepping
runs are left out). Times below are after the first DQS edge reaches the pad (0.2 ns plus the group
delay), or after the rising DRAM boundary for the delays.

| figure | value |
|---|---|
| ZQ codes, pull-up and pull-down | 50, 54 |
| clk_e first rise after the pad edge | 3443 ps |
| clk_o first rise after the pad edge | 5237 ps |
| DQS runs | 2 |
| clk_e after the DRAM boundary, swap 0 and 1 | 11954.1, 12402.8 ps |
| clk_o after the DRAM boundary, swap 0 and 1 | 12402.8, 11954.2 ps |
| clk_o after clk_e, swap 0 and 1 | 448.7, 551.4 ps |
| CPU, both DQS runs and the whole command | 117 s, 129 s |

The first run placed its swap from the 4.2 ns bound on the path (23.15 ns into the transient). clk_e
rose 240 ps early from the split start and then missed its second rise, and clk_o missed its first,
because the first edge held the receiver high over the next two. Measured on that first run's
windows, as the block run did before, the run stops with "1 clock rises between 2.2e-08 and
2.31e-08 s, 2 needed". The second run places the swap after clk_o's first rise (24.18 ns) and counts
two or more settled rises of each clock in each state.

The clk_o spacing of 449 ps is outside the 500 ± 15 ps that the DQS path holds on the long channel
(see the dqs bench), and the lane on this board shows a spacing error too (review record "Read lanes
with a 25 dB board as the long channel").

## The project's channels

The blocks bench at tt was run before and after the change (`signoff sim signoff/dqslice.toml blocks
--corner tt`, at bc7d648 and at 6386a55). Every printed figure is the same, from pu_trim = 29 and
eye_mv = 879.24 to ber_12db_phase_ps = -11, and only the CPU moved (blocks_cpu_s 261.3 and 261.5). The
DQS path of both channels in the block-run file is the same to the last digit, and each ran once.

Not run: the 25 dB board at tt and ff_cold, and boards between 15 and 25 dB.
