# arldqslice

arldqslice is one DQ slice, with its byte's DQS slice, of a DDR-style memory-controller PHY at
2 Gb/s per pin in SKY130 at 1.8 V (VDD and VDDQ, ±5 %, junction −40 to 125 °C). Writes go through
an 8:1 serialiser and a segmented pseudo-open-drain driver. Reads land on a 60 Ω termination to
VDDQ, an inductorless equaliser that runs pseudo-differentially against a VREF DAC, two half-rate
StrongARM slicers and a 1:8 deserialiser, clocked by a DQS receiver and a switched-load delay line.
The equaliser (switched-RC CTLE, active-feedback stage with a low-frequency equalisation pair, and a
negative-capacitance load) sets the design apart.

## Block diagram

```
WRITE  d[7:0] @250M -> ser8 (tclk 1 GHz) -> predrv -> 6 PU + 6 PD legs (pu_leg, pd_leg) --+
                                                                                          pad -- esd -- channel -- DRAM model
READ   q[7:0] <- deser8 <- slicer even (clk_e) <-+                                       |   (40 ohm driver, 250 fF)
                       <- slicer odd  (clk_o) <-+-- eq (ctle, afeq, ncap) <-- core <-----+
                                                    ^                        ODT: 4 PU legs = 60 ohm
                                        vref_dac ---+
DQS    dqs_p/n pads -- esd, 4 PU legs each -- dqs_rx -- dqs_dly (7-bit code, swap) -- clk_e, clk_o -> byte clock load
ZQ     zq pin (240 ohm board resistor) -- PU leg replica; PU + PD leg replicas -- zq_cmp (slicer) against zq_ref -> zq_cal
LOGIC  dqslice_ctrl @125M: regs, rd_train (boost, VREF, DQS code, swap, bit slip), zq_cal, prbs,
       tx_2to1 -> ser8 d[7:0], rx_1to2 <- deser8 q[7:0]
```

## Results

The equaliser (ctle, afeq and ncap) is drawn (layout/eq.py, 110.7 × 68.5 µm, 7,583 µm²,
doc/plots/eq_layout.png) and passes its own sign-off, `signoff run signoff/eq.toml`: DRC in the kit's
KLayout deck and in Magic, LVS, and extraction of capacitance (618 fF of wiring). Every bench of the
slice whose deck holds the eq simulates that extracted cell (lane, eq_ac, eqjit, offset), and
every other block is simulated from its schematic netlist. Every figure below is from ngspice at the
corner named, from the bench named in the last column, and from the CI run of 60a6ccf unless the row
names another run. Signoff benches print their figures to build/signoff/dqslice/spec/BENCH/CORNER/command.log
in a `signoff run` (`make test`, CI). That run ended SIGNOFF PASS for the eq and SIGNOFF OPEN for the
slice, where only the five flow rows failed, then in signoff/pending. The clean-clone CI run of
a451048, with the flow as a signoff bench and the model's rows printed by the lane bench, ended
SIGNOFF PASS for both configurations and printed every figure below again, CPU aside. The CI run
of 6e579ee, on the same circuits and RTL, ended the same way with the same figures, except that the
write bench, whose DRAM termination and word-clock load now have rails of their own, printed its eye
within 0.06 mV and gained its energy. The CI run of b590ac9, on the logic that now meets the flow's
slow corner, printed every figure of 6e579ee again, CPU aside, and trained every lane to the same
codes in the same number of cycles. The corners
are tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V, resistors and capacitors high) and ff_cold (−40 °C,
1.89 V, low).

The read lanes run on the codes that the RTL found. The lane bench runs one set of block runs at its
corner for both channels, then rd_train in Icarus around the statistical model of those runs for a
byte of eight DQ bits on each channel, and then both transistor lanes at once (two ngspice processes),
each with bit 0's boost and VREF codes and the byte's delay code and swap state of its channel.
Long-channel figures print under their own names and short-channel ones as short_*. The lane bench
also prints the model's rows from the same block runs, among them the model's eye at its best codes
(model_best_*), the bathtub margin and the 12 dB board's estimate, whose read run joins the block runs.
Every bench whose deck holds legs (lane, write, dqs, eq_ac and eqjit) first runs ZQ calibration at its
corner and sets the termination and driver legs at the codes it finds: zq_cal in Icarus closes its
loop on transistor tables of the replica legs against the 240 Ω board resistor and zq_ref, with the
slicer cell as zq_cmp (tb/zq_cal.py, about 12 CPU s a corner without the check runs of the zq bench).

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| ZQ codes, pull-up and pull-down | codes 2 or more from each end | 29, 30 | 50, 54 | 12, 10 | schematic, bench zq, zq_cal in Icarus on transistor tables, 240 Ω board resistor |
| driver pull-down after ZQ, pad at 0.5 and 0.8 VDDQ | 36 to 44 Ω | 39.75, 39.85 Ω | 39.62, 39.77 Ω | 39.44, 39.49 Ω | schematic, bench zq, six pd_legs at the found code |
| termination after ZQ, pad at 0.5 and 0.8 VDDQ | 54 to 66 Ω | 59.82, 59.65 Ω | 59.68, 59.52 Ω | 59.30, 59.13 Ω | schematic, bench zq, four pu_legs at the found code |
| ZQ comparator threshold against VDDQ/2, pin and replica node | | 0.96, 1.57 mV | 0.26, 1.05 mV | 2.14, 3.51 mV | schematic, bench zq (the slicer cell against zq_ref); it flips at the code where zq_cal stopped |
| read, PRBS7 errors, long channel | 0 | 0 of 128 bits | 0 of 128 bits | 0 of 128 bits | extracted eq, bench lane, ZQ and trained codes (181 bits simulated, 37 of them pre-roll) |
| trained codes, long channel (boost, VREF, DQS, swap) | | 2, 31, 46, 0 | 5, 31, 110, 0 | 5, 31, 57, 1 | rd_train in Icarus on the model, bench lane |
| read rate | 1.99 to 2.01 Gb/s | 2.0000 | 2.0000 | 2.0000 | extracted eq, bench lane, from the DQS period at the receiver |
| read eye at the slicer input, long channel | ≥ 90 mV and 0.5 UI at ss_hot (extracted) | 894 mV, 0.872 UI | 627 mV, 0.712 UI | 935 mV, 0.835 UI | extracted eq, bench lane, differential, 128 bits |
| model against transistors, height (model over the lane) | ≤ 20 % | +3.84 % | +15.81 % | +4.10 % | extracted eq, bench lane, the model's PRBS7 eye at the trained codes; doc/attempts/model_match_kick.md |
| model against transistors, width (model over the lane) | ≤ 20 % | −0.02 % | +0.27 % | −3.15 % | extracted eq, bench lane |
| model against transistors, eye centre from clk_e | ≤ 50 ps | 23.5 ps | 12.8 ps | 8.2 ps | extracted eq, bench lane |
| read energy | ≤ 14 pJ/bit at tt | 8.40 pJ/bit | 7.84 pJ/bit | 9.85 pJ/bit | extracted eq, bench lane, DQS path charged to the bit, termination excluded |
| read energy, byte (DQ path and an eighth of the strobe path) | | 3.60 pJ/bit | 3.06 pJ/bit | 4.38 pJ/bit | extracted eq, bench lane, long channel |
| slicer kickback on the eq outputs, differential and common mode | | 162, −158 mV | 142, −149 mV | 167, −186 mV | extracted eq, bench lane, long channel, median over the quiet clk_e rises |
| clk_o rise after clk_e rise, long channel | 500 ± 15 ps (budget) | 501.5 ps | 504.1 ps | 498.9 ps | extracted eq, bench lane (median over the compared bits) |
| clk_e rise against the transistor eye centre, long and short channel | | −68, −47 ps | −16, −71 ps | −31, −38 ps | extracted eq, bench lane (sample_offset_ps), trained codes, negative ahead of the centre |
| read, PRBS7 errors, short channel | 0 | 0 of 128 bits | 0 of 128 bits | 0 of 128 bits | extracted eq, bench lane (short_*), ZQ and trained codes |
| trained codes, short channel | | 5, 31, 81, 0 | 2, 31, 108, 0 | 4, 31, 58, 0 | bench lane (short_*) |
| read eye at the slicer input, short channel | | 936 mV, 0.835 UI | 822 mV, 0.801 UI | 1162 mV, 0.890 UI | extracted eq, bench lane (short_*) |
| model against transistors, short channel, height (model over the lane) | ≤ 20 % | +2.40 % | +12.41 % | −7.27 % | extracted eq, bench lane (short_*) |
| model against transistors, short channel, width (model over the lane) | ≤ 20 % | −0.42 % | −0.32 % | −2.26 % | extracted eq, bench lane (short_*) |
| model against transistors, short channel, eye centre | ≤ 50 ps | 24.2 ps | 16.3 ps | 12.1 ps | extracted eq, bench lane (short_*) |
| model read eye, long channel, best codes | ≥ 90 mV and 0.5 UI | 929 mV, 0.922 UI | 708 mV, 0.893 UI | 1025 mV, 0.913 UI | model on the corner's block runs (extracted eq), bench lane |
| model read eye, short channel | ≥ 90 mV | 1012 mV | 901 mV | 997 mV | model, bench lane |
| timing margin at an estimated 1e-12 | ≥ 0.3 UI (stretch) | 0.69 UI | 0.62 UI | 0.68 UI | model, bench lane, an estimate with 5 ps rms jitter and 3 mV rms noise |
| eq boost, code 0, LFEQ off | ≤ 2 dB at ss_hot (extracted) | 0.24 dB | −0.81 dB | 0.25 dB | extracted eq, bench eq_ac, eq behind the read pad on the ZQ codes, loaded by both slicers |
| eq boost, code 7, LFEQ off | ≥ 6 dB at ss_hot (extracted) | 9.40 dB | 7.60 dB | 9.88 dB | extracted eq, bench eq_ac |
| eq alone, boost at codes 0 and 7, extracted and schematic | ≥ 6 dB at code 7, ss_hot (extracted) | 0.26, 9.40 dB; 1.25, 10.13 dB | −0.77, 7.63 dB; 0.66, 8.86 dB | 0.25, 9.88 dB; 1.11, 10.40 dB | bench eq_ac of signoff/eq.toml (benches/eq_alone.py); the schematic figures by hand with `--schematic` (doc/review_runs/eq_layout.md) |
| CTLE zero (lowest code) and pole (highest code) | ≥ 0.15 GHz, ≤ 1 GHz (stretch) | 0.211, 0.635 GHz | 0.156, 0.434 GHz | 0.285, 0.909 GHz | extracted eq, bench eq_ac |
| LFEQ zero over the boost codes | 10 to 100 MHz (stretch) | 14.6 to 15.0 MHz | 11.6 to 11.9 MHz | 18.9 to 19.3 MHz | extracted eq, bench eq_ac |
| data jitter at the eq output, LFEQ off and on, and the gain | gain ≥ 0 ps at tt | 141.7, 77.2 ps; 64.5 ps | | | extracted eq, bench eqjit, 1,000 bits of PRBS15 measured (1,164 simulated) through the long channel, boost 2, VREF 31 |
| slicer offset before and after VREF training, worst of 10 samples | (stretch) | 11.3, 11.3 mV | | | extracted eq, bench offset, mismatch, 10 fixed seeds of the lane's two slicers (doc/review_runs/offset.md for ss_hot and ff_cold by hand on the schematic eq: 14.8 and 11.3 mV) |
| logic bench: failed cases, cases, unknown outputs after reset | 0, ≥ 5, 0 | 0, 18, 0 | | | cocotb on Icarus around the model of block runs made from equations (no transistor run), bench rtl |
| write, PRBS7 errors, long channel | 0 | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits | schematic, bench write on the ZQ codes (168 bits simulated) |
| write rate | 1.99 to 2.01 Gb/s | 1.9999 | 1.9998 | 1.9999 | schematic, bench write |
| write eye at the DRAM pad | | 189 mV, 0.509 UI | 125 mV, 0.330 UI | 235 mV, 0.565 UI | schematic, bench write, DRAM at port a (board end), receiver as 30 fF |
| write energy, ser8, predrv and legs (VDD and VDDQ), DRAM termination excluded | | 2.37 pJ/bit | 2.35 pJ/bit | 3.14 pJ/bit | schematic, bench write, CI run of 6e579ee, over the 136 compared bits, DRAM at port a (board end), receiver as 30 fF |
| DQS delay, non-monotonic steps | 0 | 0 | 0 | 0 | schematic, bench dqs (128 codes, four edges, through the long channel) |
| DQS delay step | ≤ 25 ps at ss_hot | 17.2 ps | 23.0 ps | 15.0 ps | schematic, bench dqs |
| DQS delay range | ≥ 600 ps at ff_cold (1 ns by design) | 1798 ps | 2297 ps | 1444 ps | schematic, bench dqs |
| clk_o rise after clk_e rise over every code | 500 ± 15 ps (budget) | 499.7 to 502.7 ps | 499.0 to 503.0 ps | 499.7 to 501.9 ps | schematic, bench dqs, byte clock load, termination on the ZQ pull-up code |
| clock edge at the slicer pin, 20 to 80 % | | 84/71 ps | 99/90 ps | 70/53 ps | schematic, bench dqs, rise and fall at code 0 |
| ser8 output DCD into the write driver | ≤ 10 ps (budget) | 7.2 ps | 8.3 ps | 6.8 ps | schematic, `make ser8-dcd`, doc/review_runs/ser8_dcd.md |
| long channel loss at 1 GHz | 9.8 to 10.2 dB | 10.001 dB | | | ngspice ac of the RLGC ladder, bench channel |
| short channel loss at 1 GHz | 2.8 to 3.2 dB | 2.999 dB | | | bench channel |
| long channel pulse against scikit-rf | ≤ 5 % | 0.075 % | | | bench channel |
| eq area | | 7,583 µm² | | | extracted layout, signoff/eq.toml (figure eq.area_um2) |

doc/plots/read_eye_tt.png (the eye at the slicer input) and doc/plots/training_tt.png (the model's
delay-sweep windows of bit 0 at every boost code and the codes that rd_train chose) come from the
lane bench at tt of the CI run on a51a101 (its lane.dat and training file, drawn with benches/lane.py's plot
functions), long channel, 128 bits compared, on the schematic eq; `make plots` makes them again from a
new lane run. doc/plots/eq_layout.png is the drawn eq (`make layout-plot`).
doc/datasheet.md is generated by `make datasheet` from the figures of the clean-clone CI run of a451048, with the
bathtub at ss_hot (model estimate, 5 ps rms jitter, 3 mV rms noise) and the ss_hot eyes of both channels
(extracted eq, 128 bits compared). doc/plots/margin_scan_ss_hot.png is the long lane at ss_hot swept
over DQS and VREF codes with the extracted eq (`make sweeps`, 181 bits a code): codes 99 to 119 read
without error around the trained code 110 (342 ps of delay), and no VREF code from 0 to 63 gave an
error, because the DAC cannot reach the eye's edges there (doc/review_runs/sweep_dqs.md and
sweep_vref.md).

The model is dqslice/model.py. It superposes the read path's small-signal pulse responses from the
block runs (DRAM driver, channel, pad with its termination and ESD, eq, one pulse for each boost code),
passes the sum through the eq's output transfer at that code (measured at the main cursors of a
full-swing PRBS7 burst in the same run, because the eq compresses at the data rate), samples it at the
instant that the DQS table of that channel gives (the whole DQS path through the same channel at code
0 in both swap states, and the added delay of every code, built stage by stage from one code-stepping
run at eight codes, dqslice/codestep.py), and decides it with the slicer's offset, sensitivity and
aperture from its own deck. Its statistical eye and bathtub carry 5 ps rms of jitter
and 3 mV rms of noise, and every rate from it is an estimate. The logic bench (rtl) runs 18
self-checking cocotb cases on the RTL in Icarus around the model, among them a
clean byte, the ss_hot eye with RTT at 66 Ω scaled to 90 mV, a stuck DQ and a stopped DQS, an eye with
no window at VREF code 32, unequal word boundaries across the byte, eight DQ-to-DQS skews over one UI
at the ff_cold delay step, and ZQ calibration with and without its resistor. The logic bench makes
its block-run file at run time from the read path's equations (tb/made_blocks.py): the DRAM driver's
edge, the long channel's S21 from scikit-rf, the termination and pin capacitance, the eq's gain, zeros
and poles from its tt ac run with an output limit, the nominal VREF ladder, typical slicer figures and a
linear DQS table. It runs no transistor simulation, because every lane bench trains rd_train on its own
corner's transistor block runs. A planted bug in rd_train
(tests/faults/rd_train_byte_centre.patch) must fail the logic bench in every signoff run. A planted
eq bias fault (tests/faults/eq_bias_resistor.patch) draws the CTLE's bias reference in the kit's
res_xhigh_po in place of res_high_po, in the layout and the schematic alike, and drops the model's
long-channel eye to 88.3, 51.2 and 124.9 mV at tt, ss_hot and ff_cold (extracted eq, CI run of 60a6ccf).
Its row is eq_boost_highest, on the short eq_ac bench, where the highest boost at ss_hot falls from
7.60 to −4.57 dB (extracted eq, `signoff sim signoff/dqslice.toml eq_ac --corner ss_hot` on a patched
copy of 234b962). A planted layout fault in the eq
(tests/faults/eq_layout_rs_via.patch, a missing via in the Rs bank) must fail LVS in signoff/eq.toml.

Reads are continuous in this version: DQS toggles through the whole read, as in the benches. Bursts
with an idle strobe between them need a DQS gate trained on the preamble, an idle state in dqs_rx that
keeps its duty cycle, a deserialiser that flushes the last bits of a burst and a DQS table that covers
the preamble's first edges, so they come with a burst mode after this specification.

With the legs on the ZQ codes and the extracted eq, the model's eye height lies from 7.3 % under to
15.8 % over the transistor eye on both channels at the three corners (CI run of 60a6ccf, trained codes,
128 bits compared), its width within 3.2 % and its eye centre within 25 ps. The largest error is on the
long channel at ss_hot, where rd_train chooses boost 5 and the model's 726 mV lies 15.8 % over the
lane's 627 mV. The model's block runs hold the slicer clocks still, so the slicers' kick on the eq
outputs (142 to 167 mV differential at the clock rise) is not in the model. A clocked read run of each
code put the schematic lanes within 5.6 %, but it is not in the design: its decks made ngspice 45 abort
at ff_cold in clean-clone CI and took CI over 200 CPU minutes (doc/attempts/model_match_kick.md,
signoff/pending, model_kick). The trained codes read both channels without error at every corner, and
with the termination trimmed to 66 ohm at ss_hot as well (doc/review_runs/rtt_66.md, on the schematic
eq with the 40 um slicer pair). The clk_e crossing lands from 71 ps to 16 ps ahead of the transistor eye
centre, and the model's centre error is 8 to 24 ps of that.

The lane bench runs ZQ calibration and one set of block runs a corner for all three channels (the 12
dB board at boost 7 alone) and then the two transistor lanes at once, each 181 bits (37 of pre-roll,
16 compared words, 2 spare), with each ngspice process's CPU taken from that process alone. The
clean-clone CI run of a451048 took 41 minutes on an otherwise idle 8-core machine. A lane bench cost
19.3 to 21.2 CPU minutes a corner there: ZQ 15 to 21 CPU s, block runs 355 to 458, training on both
channels 31 to 39, and the two lanes 363 to 417 s each (2.0 to 2.3 CPU s a simulated bit with the
extracted eq). The dqs bench cost 20.5 to 24.4 CPU minutes a corner, the flow 54.4, the logic bench
4.8, the write bench 1.5 to 2.3, eqjit 4.8 at tt, eq_ac 0.3 to 0.6, zq 0.2 to 0.3 and each offset sample
about 0.1. .ci/run prints every bench's and fault run's cpu_s and their sum: the spec benches took
199.7 CPU minutes and the planted faults 6.4, 206.1 in all, 6 over the 200 that a 2-core machine
allows (signoff/pending, cpu_budget). Earlier runs of the same benches moved by up to 15 % from one run
to the next on machines that were just as idle. The dqs bench stays over its own budget, and a lane's
block runs at ff_cold over theirs (signoff/pending, dqs_cost and block_run_cost).

The driver legs trim to 240 Ω within 0.6 % at every corner (benches/leg_trim.py), and the pin
capacitance is 931 fF at ss_hot (benches/leg_pincap.py).

The blocks were also run once, outside CI, at four crossed corners (slow and cold, fast and hot at
1.71 V, and each transistor corner against the other passive corner), with `make crossed`
(doc/review_runs/crossed_corners.md). Every block works at every crossing, and ZQ holds ron_pd and
rtt there. At ss_cold the extracted eq's lowest boost code gives 3.67 dB against the 2 dB that the
row asks at ss_hot and the ser8 output has 16.1 ps of duty-cycle distortion against its 10 ps budget, the pad
edges are slower than at ss_hot, and the leg's trim switch passes 10 % of the leg at three
crossings. Each stands in signoff/pending. The eq's checks there run on its extraction.

The logic goes through the stock OpenROAD flow on sky130hd as the signoff bench flow (flow/run.sh,
`make flow` by hand). In the CI run of a451048 it met both corners with no routing or antenna
violation: setup 0.1507 ns and hold 0.2879 ns at the slow corner (ss, 1.60 V, 100 °C, 5 % derate),
2.0226 and 0.1537 ns at the fast one, 31,262 cells in a 658,839 µm² core, in 54.4 CPU minutes. The
judge's error flag, the window comparisons and the PRBS monitor's count are registered so that
rd_train keeps every cycle. The global router keeps 60 % of met1 and 30 % of met2 free, the antenna
repair after global routing takes a 60 % ratio margin, and detailed routing reuses the global
router's access points, with the stock repair and a second routing only for the few antennas that
remain. That took the flow from 69 to 79 CPU minutes to about 50 (doc/attempts/flow_timing.md).

Only `signoff run signoff/eq.toml` and `signoff run signoff/dqslice.toml` judge the design, and only
their last line SIGNOFF PASS means signed off. Both configurations ended SIGNOFF PASS in the
clean-clone CI run of a451048, with every one of the slice's 41 rows met. Every part not yet built
and every budget not yet met, the CI run's CPU sum among them, stands in signoff/pending with its
reason.

## Set-up and use

The project needs ngspice (45), Icarus Verilog (13), Yosys with read_slang, Magic (8.3), Netgen and
KLayout for the drawn equaliser, OpenROAD and the OpenROAD flow scripts (ORFS) under `$FLOW_HOME`
for the logic's flow, Python 3.11 or newer, the SKY130 PDK under `$PDK_ROOT` and the `signoff`
command, which the project uses and does not contain. The
Python packages, cocotb among them, are pinned in requirements.txt. `make setup`, which every target
runs first and which calls pip again only when that file changes, installs them into build/venv, a
virtual environment made with `python3 -m venv` from the first python3 on PATH (Debian's needs its
pythonX.Y-venv package). Make puts build/venv/bin first on PATH for every target, so the signoff
benches that it starts use the venv too, and by hand the same interpreter is used:

```
make setup
build/venv/bin/python -m pytest -q tests
. build/venv/bin/activate      # then python3 benches/... as below
```

| command | what it does |
|---|---|
| `make lane` | the read lanes at tt on both channels, with the eq extracted from its layout as in every signoff bench (`make layout`, then `signoff extract signoff/dqslice.toml eq`): one set of block runs, the model, rd_train in Icarus around it on each channel, and then both transistor lanes at once on their trained codes, printing errors, bits, rate, eye, energy, kickback, the codes, the model's errors and the CPU seconds, with a line a stage on standard error (about 15 CPU minutes, 7 to 8 minutes on 8 cores, doc/review_runs/newcomer.md) |
| `make lane CORNER=ss_hot LONG_CHANNEL=path/to/board.sp` | the same lane bench on a board of your own in place of the long channel (and `SHORT_CHANNEL=...` for the short one), in every stage: the block runs, the model, rd_train and both transistor lanes. The file must hold exactly one subcircuit, of any name, with two ports (the DRAM's side first, the controller's pad second) and ground as the reference of both, built of R, L, C and lossless T elements so that the block runs can find its group delay. A file that does not fit fails before ZQ calibration starts. `python3 benches/lane.py --long-channel FILE --short-channel FILE` does the same |
| `make test` | the unit tests, the equaliser's layout (`make layout`), then `signoff run signoff/eq.toml` and `signoff run signoff/dqslice.toml`; CI (.ci/run) then builds the datasheet from that run with `make datasheet` |

Other targets: `make blocks` (block runs and the model at one corner, on the schematic eq, which stops on a two-level transfer at tt, signoff/pending, schematic_eq_transfer), `make rtl` (the logic bench),
`make flow` (the logic through the stock OpenROAD flow, flow/run.sh, in build/flow), `make datasheet`
(doc/datasheet.md and its plots from the figures of the last `make test`), `make sweep-vref`,
`make sweep-dqs` and `make sweeps` (the long read lane at ss_hot over VREF and DQS codes,
doc/review_runs/sweep_vref.md and sweep_dqs.md),
`make write` (the write lane), `make ser8-dcd`, `make channels` (regenerates
channels/ from dqslice/channel.py), `make test-cases` (regenerates the 5 ns and 25 dB board channels of tests/cases), `make layout` and `make layout-plot` (the equaliser's GDS in build/gds and doc/plots/eq_layout.png), `make tables` (gm/ID and inverter delay tables in sizing/tables),
`make review` (review runs R4, R9, R10 and the lanes with the termination at 66 Ω, recorded in
doc/review_runs), `make review-kick` (the read path at ss_hot with its slicers still and clocked,
doc/review_runs/slicer_kickback.md), `make crossed` (each block's shortest bench at four crossed corners), `make eq-ac`,
`make eqjit` and `make plots`. Set
`CORNER=ss_hot` or `CORNER=ff_cold` for another corner. `python3 benches/lane.py --hand-picked` runs
the lane on fixed codes without the block runs and training.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written subcircuit a leaf block (zq_ref among them), and the levels above (eq, dq_drv, dq_rx, dq_slice, dqs_slice) |
| channels/ | RLGC ladders of the long, short and 12 dB channels, generated by dqslice/channel.py |
| rtl/ | the logic: prbs_gen, prbs_check, rd_train, zq_cal, regs, tx_2to1, rx_1to2 and the top, dqslice_ctrl |
| layout/ | eq.py, the gdstk script that draws the equaliser (make layout writes build/gds/eq.gds) |
| flow/ | the logic's configuration, constraints and script for the stock OpenROAD flow on sky130hd |
| tb/ | cocotb benches of the logic around the model, the training that the lanes run, and the ZQ loop that every bench with legs runs first |
| benches/ | lane, write, dqs, blocks, zq, eq_ac, eqjit, offset, rtl and channel benches, block benches, the crossed-corner runs, the DRAM bench model, and behavioural views used only to bring the lane up |
| dqslice/ | block runs, the transistor runs of ZQ calibration, the statistical model, measurement code (eye, bit errors, rate, energy, jitter, offset, kickback), the byte clock load, PRBS, corners and the channel model |
| sizing/ | gm/ID and delay tables from ngspice runs on the kit |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the datasheet (generated by `make datasheet`), design notes, the review table, review-run records and plots |
| tests/ | unit tests of the model, the measurement and bench code, and the planted faults |
