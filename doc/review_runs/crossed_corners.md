# Crossed corners

The locked corners (tt, ss_hot and ff_cold) pair slow transistors with a hot junction, a low supply and
high passives, and fast transistors with a cold junction, a high supply and low passives. The
specification allows every combination of 1.71 to 1.89 V and −40 to 125 °C, and the resistor and
capacitor corners of the kit move apart from the transistor corners. We ran the shortest bench of each
block once at four crossings of those ranges, outside CI. The locked corners and the limits file are
unchanged, and nothing here is a signoff figure.

| corner | transistors | VDD = VDDQ (V) | junction (°C) | res_high_po and MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | −40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ff_rc_high | ff | 1.89 | −40 | high |
| ss_rc_low | ss | 1.71 | 125 | low |

The corners are the CROSSED table in dqslice/corners.py. Its headers load the kit exactly as the
locked ones do, with the process, resistor and capacitor corners as separate includes.

## Runs

Every figure below is schematic except the eq's, which come from the extraction of the drawn cell
(build/extracted/eq.spice, written by `signoff extract signoff/dqslice.toml eq` from the layout of
`make layout`), the netlist that every signoff bench simulates. Each run had one ngspice thread, with
at most three runs at once. The benches are the project's own, unchanged at the locked corners:

- legs: benches/leg_trim.py (every trim code of pu_leg and pd_leg at 0.5 and 0.8 VDDQ), then
  benches/leg_pincap.py and benches/predrv_edge.py (24 bits of PRBS7 through the long channel) at the
  codes nearest 240 Ω found at the same corner,
- ser8: benches/ser8_tran.sp (ser8 into dq_drv and the DRAM termination, three 24 ns runs),
- vref_dac: benches/vref_dac.sp (the 64 codes, the current and the eq kick, which the deck couples
  through 20 fF in place of the eq),
- eq: benches/eq_range.py (pad and vref swept at codes 0 and 7), benches/eq_stability.py (output
  impedance, ncap ratio and start-up) and benches/eq_ac.py (every code, LFEQ off and on), each with
  `--extracted-eq`. On the flat extraction each device of the schematic is found among the
  extraction's fingers by its model, gate and channel nets (benches/eq_common.py), with the shorted
  dummies left out, so eq_range judges every finger and eq_stability sums the ncap gm over them,
- slicer: benches/slicer_tb.sp (5 mV of alternating overdrive at three common modes, with memory bits),
- deser8: benches/deser8_tb.sp (nine words through both 1:4 halves),
- DQS: the block run's code-stepping transient (dqslice/codestep.py, eight code windows of the slice
  with the byte's clock load and no channel), which gives the added delay of all 128 codes on both
  clocks, and the block run's DQS path at code 0 through the long channel in both swap states.

The command is

```
make crossed
```

which draws and extracts the eq and runs benches/crossed.py with `--extracted-eq
build/extracted/eq.spice`. The script writes the headers, runs every bench at every crossed corner, and
writes build/crossed/table.md and build/crossed/results.json, both of which name the eq that was
simulated. A bench that does not run to the end, or prints no value for a figure it owes, is recorded
as a miss, and a missing or stale extraction stops the script before any run. The same script ran the
locked corners for reference:

```
python3 benches/crossed.py --corner tt ss_hot ff_cold --jobs 2 --folder build/crossed_reference
```

The first complete run was on the schematic eq, before it was drawn. The eq rows below were run
again on the extraction with the eq checks alone, at the crossings and at the locked corners
(commit 8e87948, with the slicer's 32/0.25 um pair):

```
python3 benches/crossed.py --check eq_range eq_stability eq_ac --jobs 3 \
    --extracted-eq build/extracted/eq.spice --folder build/crossed_eq
python3 benches/crossed.py --corner tt ss_hot ff_cold --check eq_range eq_stability eq_ac --jobs 3 \
    --extracted-eq build/extracted/eq.spice --folder build/crossed_eq_reference
```

At the locked corners these give the figures of signoff's own eq_ac bench on the extraction (README),
to the last digit.

## Results

"miss" marks a figure outside its requirement. A requirement tagged "at ss" or "at ff" is judged only
at the crossings with that transistor corner, and the other crossings are printed for comparison. The
requirements are the block budgets of the architecture and the specification's rows, with two of our
own where the architecture gives no tolerance: the DAC's code 0, 32 and 63 within one LSB of 0.55, 0.70
and 0.85 VDDQ, and clk_o within 15 ps of half a period after clk_e, which is the timing budget's
allowance for DQS duty-cycle error. The slicer's clock to output is held to 250 ps at every crossing.

| block | bench | figure | requirement | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| pu_leg, pd_leg | leg_trim | pu_leg code nearest 240 Ω |  | 42 | 17 | 40 | 18 |
| pu_leg, pd_leg | leg_trim | pu_leg error at the trimmed code (%) | ≤ 10 | 0.469 | 0.387 | 0.382 | 0.674 |
| pu_leg, pd_leg | leg_trim | pu_leg spare codes below and above | ≥ 2 each | 42, 21 | 17, 46 | 40, 23 | 18, 45 |
| pu_leg, pd_leg | leg_trim | pu_leg largest step (%) | ≤ 2 | 1.15 | 1.19 | 1.13 | 1.14 |
| pu_leg, pd_leg | leg_trim | pu_leg non-monotonic steps | 0 | 0 | 0 | 0 | 0 |
| pu_leg, pd_leg | leg_trim | pu_leg switch share (%) | ≤ 10 | 10.2 **miss** | 10.3 **miss** | 7.23 | 12.4 **miss** |
| pu_leg, pd_leg | leg_trim | pd_leg code nearest 240 Ω |  | 40 | 21 | 38 | 22 |
| pu_leg, pd_leg | leg_trim | pd_leg error at the trimmed code (%) | ≤ 10 | 0.469 | 0.554 | 0.415 | 0.771 |
| pu_leg, pd_leg | leg_trim | pd_leg spare codes below and above | ≥ 2 each | 40, 23 | 21, 42 | 38, 25 | 22, 41 |
| pu_leg, pd_leg | leg_trim | pd_leg largest step (%) | ≤ 2 | 1.2 | 1.19 | 1.18 | 1.21 |
| pu_leg, pd_leg | leg_trim | pd_leg non-monotonic steps | 0 | 0 | 0 | 0 | 0 |
| pu_leg, pd_leg | leg_trim | pd_leg switch share (%) | ≤ 10 | 6.65 | 11.4 **miss** | 3.86 | 12.7 **miss** |
| esd and legs | leg_pincap | pin capacitance, ODT off and on (fF) | ≤ 1000 | 905, 668 | 816, 640 | 809, 599 | 918, 721 |
| predrv | predrv_edge | fastest edge, 20 to 80 % (ps) | ≥ 60 | 107 | 83.6 | 78.3 | 94.9 |
| predrv | predrv_edge | slowest edge, 20 to 80 % (ps) | ≤ 150 | 221 **miss** | 149 | 123 | 195 **miss** |
| predrv | predrv_edge | PU/PD overlap (ps) | 0 | 0 | 0 | 0 | 0 |
| predrv | predrv_edge | fall minus rise delay (ps) |  | −2 | −12.4 | −39.4 | 14.3 |
| ser8 | ser8 | output DCD (ps) | ≤ 10 | 16.1 **miss** | 5.19 | 6.73 | 8.25 |
| ser8 | ser8 | capture setup and hold (ps) | > 0 each | 1791, 2209 | 1554, 2445 | 1457, 2543 | 1780, 2220 |
| vref_dac | vref_dac | code 0, 32 and 63 (VDDQ) | 0.55, 0.70, 0.85 within one LSB | 0.5493, 0.7021, 0.8502 | 0.5510, 0.7028, 0.8497 | 0.5500, 0.7024, 0.8500 | 0.5503, 0.7025, 0.8499 |
| vref_dac | vref_dac | smallest step (mV) | > 0 | 8.16 | 8.02 | 9 | 8.13 |
| vref_dac | vref_dac | VDDQ current (mA) | ≤ 0.3 | 0.017 | 0.0211 | 0.0205 | 0.0204 |
| vref_dac | vref_dac | eq kick onto vref (mV) | ≤ 2 | 1.06 | 1.32 | 1.05 | 1.32 |
| eq, extracted | eq_range | lowest Vds - Vdsat, pad 0.35 to 1.0 VDDQ and vref 0.55 to 0.85 VDDQ (mV) | > 0 (every device saturated) | 70 | 55 | 71 | 41 |
| eq, extracted | eq_range | where |  | ctle.xtailp, pad at 0.599 V, code 7 | ctle.xbufloadn, vref at 1.450 V, code 0 | afeq.xpairn, pad at 0.661 V, code 0 | ctle.xtailp, pad at 0.599 V, code 7 |
| eq, extracted | eq_stability | lowest Re Zout, differential and common mode (ohm) | > 0 | 10.8, 7.7 | 15.2, 9.5 | 12.1, 7.7 | 13.8, 8.2 |
| eq, extracted | eq_stability | ncap gm over afeq load conductance | < 1 | 0.59 | 0.43 | 0.69 | 0.41 |
| eq, extracted | eq_stability | start-up, largest distance from the operating point at 100 ns (mV) | ≤ 5 | 0.2 | 0 | 0.3 | 0.1 |
| eq, extracted | eq_ac | boost at code 0, LFEQ off (dB) | ≤ 2 at ss | 3.67 **miss** | −0.92 | 0.83 | −0.44 |
| eq, extracted | eq_ac | boost at code 7, LFEQ off (dB) | ≥ 6 at ss | 13.8 | 6.18 | 12.1 | 6.77 |
| eq, extracted | eq_ac | lowest CTLE zero (MHz) | ≥ 150 | 177 | 242 | 182 | 243 |
| eq, extracted | eq_ac | highest CTLE pole (MHz) | ≤ 1000 | 560 | 645 | 631 | 643 |
| eq, extracted | eq_ac | LFEQ zero at codes 0 and 7 (MHz) | 10 to 100 | 11.0, 10.8 | 19.5, 19.0 | 11.6, 11.2 | 20.0, 19.6 |
| eq, extracted | eq_ac | eq and slicer supply current (mA) | ≤ 4 | 1.98 | 2.24 | 2.63 | 2.31 |
| slicer | slicer | wrong decisions of 10 at 5 mV, common mode 0.9, 1.15, 1.4 V | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| slicer | slicer | clock to output, worst at 0.9, 1.15, 1.4 V (ps) | ≤ 250 | 213, 202, 212 | 185, 168, 244 | 143, 134, 149 | 240, 227, 233 |
| deser8 | deser8 | word errors | 0 | 0 | 0 | 0 | 0 |
| deser8 | deser8 | word load margin (ps) | > 0 | 1796 | 1869 | 1891 | 1805 |
| dqs_dly | dqs_step | non-monotonic steps, clk_e and clk_o rise | 0 | 0 | 0 | 0 | 0 |
| dqs_dly | dqs_step | largest step (ps) | ≤ 25 at ss | 20.5 | 16 | 13.8 | 21.9 |
| dqs_dly | dqs_step | range, smaller of clk_e and clk_o (ps) | ≥ 1000 at ff (row 600) | 2104 | 1757 | 1454 | 2292 |
| dqs_rx, dqs_dly | dqs_path | clk_e and clk_o rise after the DRAM edge, code 0 (ps) |  | 6852, 7352 | 5956, 6454 | 5557, 6055 | 6762, 7260 |
| dqs_rx, dqs_dly | dqs_path | clk_o after clk_e, swap 0 and 1 (ps) | 500 ± 15 | 499.5, 502.0 | 497.5, 502.5 | 498.3, 501.9 | 498.6, 501.7 |

The eq rows are from the extraction with the slicer's 32/0.25 um pair (build/crossed_eq), and the
other rows are of the first complete run, with its 40/0.25 um pair. The schematic eq figures are set
against the extraction under "The eq on its extraction" below.

The DQS ratio of the slow to the fast range, taken as the largest slow range over the smallest fast
one, is 2296 / 1454 = 1.58 against 2.3.

The same benches at the locked corners give the comparison below for every figure that missed or
came near its limit at a crossing.

| figure | requirement | tt | ss_hot | ff_cold | worst crossing |
|---|---|---|---|---|---|
| eq boost at code 0, LFEQ off, extracted (dB) | ≤ 2 at ss | 0.24 | −0.81 | 0.25 | 3.67 at ss_cold |
| eq boost at code 7, LFEQ off, extracted (dB) | ≥ 6 at ss | 9.40 | 7.60 | 9.88 | 6.77 at ss_rc_low (6.18 at ff_hot_low) |
| ser8 output DCD (ps) | ≤ 10 | 7.18 | 8.25 | 6.75 | 16.1 at ss_cold |
| predrv slowest pad edge (ps) | ≤ 150 | 166 | 199 | 126 | 221 at ss_cold |
| predrv fastest pad edge (ps) | ≥ 60 | 76.9 | 131 | 56.6 | 78.3 at ff_rc_high |
| pu_leg switch share (%) | ≤ 10 | 9.70 | 9.58 | 9.40 | 12.4 at ss_rc_low |
| pd_leg switch share (%) | ≤ 10 | 7.75 | 9.66 | 5.09 | 12.7 at ss_rc_low |
| slicer clock to output (ps) | ≤ 250 | 180 | 240 | 149 | 244 at ff_hot_low |
| eq saturation margin, extracted (mV) | > 0 | 107 | 74 | 93 | 41 at ss_rc_low |
| pin capacitance, ODT off (fF) | ≤ 1000 | 870 | 931 | 794 | 918 at ss_rc_low |

A crossing that shares its transistors, supply and temperature with a locked corner repeats that corner
wherever no resistor or capacitor is involved. ss_rc_low gives the ss_hot figures of the slicer and
deser8 exactly, and ff_rc_high the ff_cold ones, while ser8, which drives the legs, moves by under
0.1 ps. For those blocks only ss_cold and ff_hot_low are new.

## The eq on its extraction

The schematic eq has changed since the first run. It lost its estimated wire loads, which the
extraction now carries, and the divider's lower MIM and the CTLE's base Cs were cut to make up for the
drawn wiring (doc/review_runs/eq_layout.md). We ran the same eq checks on the schematic of commit
8e87948 as well (`python3 benches/crossed.py --check eq_range eq_stability eq_ac --jobs 3 --folder
build/crossed_eq_schematic`, and the same at the locked corners). The table sets the extraction against
it ("schematic"), and against the schematic of commit 958dbba, with its wire loads and the 32/0.25 um
slicer pair, for the boost.

| figure | eq | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| boost at code 0, LFEQ off (dB) | extracted | 3.67 | −0.92 | 0.83 | −0.44 | 0.24 | −0.81 | 0.25 |
| | schematic | 3.80 | 0.51 | 1.41 | 0.88 | 1.24 | 0.64 | 1.11 |
| | schematic of 958dbba | 2.44 | −0.85 | 0.05 | −0.44 | | | |
| boost at code 7, LFEQ off (dB) | extracted | 13.8 | 6.18 | 12.1 | 6.77 | 9.40 | 7.60 | 9.88 |
| | schematic | 13.8 | 7.22 | 12.7 | 7.72 | 10.1 | 8.85 | 10.4 |
| | schematic of 958dbba | 12.6 | 6.1 | 11.5 | 6.65 | | | |
| highest CTLE pole (MHz) | extracted | 560 | 645 | 631 | 643 | 635 | 434 | 909 |
| | schematic | 646 | 735 | 709 | 756 | 736 | 494 | 1074 |
| lowest Vds − Vdsat (mV) | extracted | 70 | 55 | 71 | 41 | 107 | 74 | 93 |
| | schematic | 87 | 50 | 124 | 51 | 134 | 83 | 141 |
| lowest Re Zout, differential and common mode (Ω) | extracted | 10.8, 7.7 | 15.2, 9.5 | 12.1, 7.7 | 13.8, 8.2 | 12.6, 8.5 | 12.0, 7.4 | 14.3, 8.3 |
| | schematic | 18.7, 11.0 | 25.1, 12.4 | 20.4, 9.8 | 23.9, 12.1 | 21.5, 11.6 | 20.8, 11.2 | 23.8, 10.1 |

The drawn wiring takes 0.6 to 1.5 dB from the lowest code at every corner but ss_cold, where it takes
0.13 dB, so the extraction widens the spread between the two slow corners rather than closing it. It
also lowers every CTLE pole by 11 to 15 %, which brings ff_cold from 1074 MHz on the schematic to
909 MHz (the row applies to the extraction). The real part of the output impedance falls by about 40 %
in differential mode and 20 to 35 % in common mode, and stays positive everywhere. The saturation
margin is lowest at ss_rc_low on the extraction (41 mV) and at ff_hot_low on the schematic (50 mV).
The ncap ratio is the same on both (its load conductance comes from the schematic's resistor sizes,
which LVS holds to the drawn ones), and the start-up agrees within 0.1 mV.

## Misses and their causes

Nothing stopped working at any crossing. Every bench ran to its end, every block kept its function,
and the misses below are budgets.

### Eq boost at code 0, ss_cold

At ss_cold the extracted eq lifts 1 GHz over 1 MHz by 3.67 dB at code 0 with LFEQ off, against 2 dB,
and by 13.8 dB at code 7. ss_hot, the only slow corner that the row names, gives −0.81 and 7.60 dB on
the same extraction, so the cold junction adds 4.5 dB at code 0 and 6.2 dB at code 7. The two corners
differ in temperature alone. The eq is stable there (ncap at 0.59 of the afeq load conductance,
start-up within 0.2 mV, Re Zout at least 10.8 Ω), so the extra gain is peaking and not the edge of
oscillation. Before it was drawn the schematic eq gave 2.44 dB here (2.28 dB with the 40/0.25 um
slicer pair), and it gives 3.80 dB without its wire loads.

benches/eq_stage_gain.py splits the gain at the ctle outputs (xeq.midp, xeq.midn). On the extraction
it runs the whole eq only, since the eq without its ncap cell cannot be cut out of the flat netlist
(`cd benches && python3 eq_stage_gain.py --corner ss_hot ss_cold tt --code 0 7 --extracted-eq
../build/extracted/eq.spice`, code 0 shown, LFEQ off, gm and current summed over each device's
fingers):

| corner | ctle, 1 GHz over 1 MHz (dB) | afeq (dB) | eq (dB) | ctle pair gm (mS) | afeq pair gm (mS) | afeq pair current (µA) |
|---|---|---|---|---|---|---|
| ss_hot | 5.12 | −5.91 | −0.79 | 2.99 | 3.28 | 279 |
| ss_cold | 6.81 | −3.11 | 3.69 | 4.41 | 4.64 | 324 |
| tt | 4.68 | −4.43 | 0.24 | 4.32 | 4.39 | 362 |

The bench drives the eq from a source behind 24 Ω rather than through the read pad, which moves the
boost by 0.02 dB against eq_ac. The same split on the schematic, from before the eq was drawn and with
the 40/0.25 um slicer pair, also ran the eq without its ncap cell:

| corner | ctle, 1 GHz over 1 MHz (dB) | afeq with ncap (dB) | afeq without ncap (dB) | eq (dB) | ctle pair gm (mS) | afeq pair gm (mS) | afeq pair current (µA) |
|---|---|---|---|---|---|---|---|
| ss_hot | 4.84 | −5.93 | −6.87 | −1.10 | 2.98 | 3.15 | 274 |
| ss_cold | 6.24 | −3.96 | −5.39 | 2.28 | 4.48 | 4.31 | 293 |
| tt | 4.26 | −4.55 | −5.33 | −0.28 | 4.42 | 4.17 | 340 |

Code 0 is flat only because the afeq's roll-off toward 1 GHz cancels the ctle's residual peaking of
about 5 dB. At −40 °C the gm of both pairs rises by 41 to 47 % on the extraction (37 to 50 % on the
schematic), far more than the bias. The ctle's zero-to-pole spread (1 + gm·Rs/2) widens, which adds
1.7 dB, and the afeq's bandwidth rises, so its roll-off shrinks by 2.8 dB. On the schematic the same
steps were 1.4 and 2.0 dB, of which 0.5 dB was the ncap cell's larger gm. The extracted afeq pair
carries 16 % more current at ss_cold than at ss_hot (324 against 279 µA), where the schematic's carried
7 % more, and we have not traced that difference. The row's slow corner is therefore the least-boost
slow case rather than the worst one, and the spread between the hot and the cold slow corner (4.5 dB
at code 0) is wider than the 2.8 dB of margin at ss_hot.

Proposed fix, not simulated:

- Bias the ctle and afeq tails from a constant-gm reference (a res_high_po resistor in a beta
  multiplier in place of xrefres, which feeds a diode from VDD), so that gm follows 1/R and not the
  mobility. The ctle's gm·Rs and the afeq's loop bandwidth then hold over temperature, and the code-0
  spread should shrink toward the process and passive spread alone.
- A smaller move is to take about 1.7 dB of peaking out of code 0 alone (less Cs or more Rs in the
  code-0 setting of the bank). It must be checked against code 7, which gives only 6.77 dB at
  ss_rc_low on the extraction, where the low resistor corner shortens the Rs bank, and 6.18 dB at
  ff_hot_low.

### ser8 output DCD, ss_cold

ser8 drives dq_drv with a DCD of 16.1 ps at ss_cold, against 10 ps, and 8.25 ps at ss_hot. With the
even bits high the high lasts 19.8 ps less than the low, and with the odd bits high 32.3 ps less.
The final 2:1 mux (xmout, NAND-NAND selected by tclk and tclkb directly) sets both bit boundaries, and
its output edge at the predrv input has a 20 to 80 % rise of 112 ps and fall of 69 ps at ss_cold,
against 107 and 101 ps at ss_hot. The series NMOS pair of the output NAND gains far more from the cold
junction than its single PMOS, so the rising crossing of VDD/2 comes late and the falling one early, and
each high is shortened. At ff_hot_low the imbalance reverses (rise 90, fall 81 ps, highs 10.4 and 7.6 ps
long). The same widths move by 30 to 40 ps between ss_cold and ff_hot_low, so a resize of xmout can only
centre them at about ±20 ps of high-minus-low width, which is the 10 ps limit itself. The remaining
12.5 ps between the even and odd patterns points at a difference between the tclk and tclkb select
paths.

One variant was run on a copy of the cell in build/: two inverters (1.5/3 µm and 5/10 µm) after xmout
to speed up the edge at the predrv input. It halved the edge times but made the DCD 22.9 ps at ss_cold,
15.7 ps at ff_hot_low and 4.4 ps at ss_hot, because the inverters' own rise and fall delays move with
the corner as well. It was not kept.

Proposed fix, not simulated: make each output transition start from a rising edge of its own clock
phase through matched devices, so that the P/N ratio drops out of the bit width. Examples are a 2:1
whose even boundary is launched by tclk rising and odd boundary by tclkb rising into a pair of
identical clocked pull-downs with a small latch, or a duty-cycle corrector in the write path. Either
must then be rerun at all seven corners with `make ser8-dcd` and `make crossed`.

### predrv pad edges, ss_cold and ss_rc_low

The slowest pad edge (20 to 80 %, 24 PRBS7 bits into the long channel) is 221 ps at ss_cold and 195 ps
at ss_rc_low, against 150 ps. The same bench misses at the locked corners too (166 ps at tt, 199 ps at
ss_hot and a fastest edge of 56.6 ps at ff_cold), which signoff/pending lists as predrv_budget. The cold
slow corner is its worst case so far. At ss_cold the rise is the slow edge (mean 199 ps against a 124 ps
fall) where ss_hot has 183 ps for both, so the NMOS side gains far more from the cold junction than the
PMOS side, as in ser8. The fast crossings pass (78 to 149 ps). Any fix to predrv_budget should be
checked at ss_cold as well as ss_hot, with the rise and fall pre-driver strengths set apart, since the
ratio between them moves with temperature.

### Leg switch share

The switch in series with the fixed poly branch takes 12.4 % of the pull-up leg and 12.7 % of the
pull-down leg at ss_rc_low, 10.3 and 11.4 % at ff_hot_low, and 10.2 % of the pull-up at ss_cold,
against at most 10 %. The locked corners give 9.4 to 9.7 %. The share is Rsw/(Rsw + Rpoly), so a hot
junction (higher switch resistance) together with low poly (lower Rpoly) pushes it up, and the locked
corners never combine the two. At ss_cold the pull-up's PMOS switch loses drive to the cold junction
while the pull-down's NMOS switch gains (6.65 % against 9.66 % at ss_hot), the same split between the
two device types as in ser8 and predrv. The leg still works: it trims to within 0.8 % of 240 Ω over
0.5 to 0.8 VDDQ at every crossing, with at least 17 spare codes at each end and steps of 1.21 % at
most.

A width change was tried on copies of both legs in build/: the fixed-branch switch (xswf) 1.4 times
wider, with its fingers and junction areas scaled to match. At ss_rc_low the fixed branch fell from
12.4 to 9.0 % (pull-up) and from 12.7 to 9.1 % (pull-down), but the trim branches that the trimmed code
turns on stay at 12.3 to 12.9 %, and the pin capacitance rose from 918 to 1050 fF at ss_rc_low and from
931 to 1064 fF at ss_hot, against 1 pF. The switches sit behind the poly, but at 1 GHz their junctions
still reach the pad. Widening every switch by 1.4 times is therefore ruled out by the pin capacitance,
and the variant was not kept.

Proposed fix, not simulated: lower the switches' on-resistance per unit of junction capacitance, with
the kit's low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt) at the present widths, and run
leg_trim and leg_pincap again at ss_hot, ss_rc_low and ff_hot_low. The rule itself stands for the trim
range, which holds at every crossing with 17 or more spare codes, so the plan's review may instead
replace it by that check.

### Near misses

- The slicer's clock to output is 244 ps at ff_hot_low with a 1.4 V common mode, against 250 ps, and
  more than the 233 ps of ss_hot at the same common mode. Fast transistors at 125 °C and 1.71 V are as
  slow as the slow corner here, so the 250 ps budget, stated for the slow corner, should be held at
  ff_hot_low as well.
- The extracted eq's code 7 gives 6.77 dB at ss_rc_low (row limit 6 dB at the slow corner) and
  6.18 dB at ff_hot_low, where no row applies. Low resistors shorten the Rs bank of the ctle.
- The extracted eq's saturation margin falls to 41 mV at ss_rc_low (ctle.xtailp with the pad at
  0.599 V) and 55 mV at ff_hot_low (ctle.xbufloadn with vref at 0.85 VDDQ), against 74 mV at ss_hot.
- The DQS step is 21.9 ps at ss_rc_low and 20.5 ps at ss_cold, against 25 ps, about as at ss_hot
  (22.1 ps). The range at the fast crossings (1454 and 1757 ps) is well above 1 ns.

## ZQ calibration

The zq bench was built after the runs above, and was then run once at each crossing with
`python3 benches/zq.py --corner CORNER` (schematic, 240 Ω board resistor). The legs were set at the
codes that zq_cal found, and both rows hold with room to spare.

| corner | pu / pd code | ron_pd at 0.5 / 0.8 VDDQ (Ω) | rtt at 0.5 / 0.8 VDDQ (Ω) | threshold (mV from VDDQ/2) | flip (codes) | spare codes, pu / pd | cpu_s |
|---|---|---|---|---|---|---|---|
| ss_cold | 43 / 42 | 39.48 / 39.56 | 59.48 / 59.25 | 0.52 | 0 | 20 / 21 | 32.1 |
| ff_hot_low | 18 / 21 | 40.03 / 40.22 | 59.69 / 59.48 | 1.79 | 1 | 18 / 21 | 30.6 |
| ff_rc_high | 41 / 40 | 39.55 / 39.57 | 59.42 / 59.32 | 1.72 | 0 | 22 / 23 | 42.4 |
| ss_rc_low | 20 / 22 | 39.69 / 39.95 | 59.32 / 59.06 | 1.22 | 0 | 20 / 22 | 30.4 |

The DQS runs in the tables above held the DQS termination at trim code 32. benches/crossed.py now
runs ZQ calibration at the corner first and sets the termination at its pull-up code, as every signoff
bench does, and the DQS figures have not been taken again with it.

## The slicer's input pair at 32/0.25 um

The tables above are of the slicer's 40/0.25 um input pair. After it went to 32/0.25 um
(doc/review_runs/slicer_kickback.md), the eq_ac and slicer checks were run again at the four crossings
(`python3 benches/crossed.py --check eq_ac slicer`, which until then read a label that eq_ac no longer
printed and failed its eq_ac check at every corner before any figure). The other checks were not run
again.

| bench | figure | requirement | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| eq_ac | boost at code 0, LFEQ off (dB) | ≤ 2 at ss | 2.44 **miss** | −0.85 | 0.05 | −0.44 |
| eq_ac | boost at code 7, LFEQ off (dB) | ≥ 6 at ss | 12.6 | 6.1 | 11.5 | 6.65 |
| eq_ac | lowest CTLE zero (MHz) | ≥ 150 | 178 | 250 | 189 | 250 |
| eq_ac | highest CTLE pole (MHz) | ≤ 1000 | 555 | 629 | 613 | 649 |
| eq_ac | LFEQ zero at codes 0 and 7 (MHz) | 10 to 100 | 13.0, 12.7 | 22.7, 21.7 | 13.2, 12.5 | 23.2, 22.8 |
| eq_ac | eq and slicer supply current (mA) | ≤ 4 | 1.79 | 2.21 | 2.52 | 2.28 |
| slicer | wrong decisions of 10 at 5 mV, common mode 0.9, 1.15, 1.4 V | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| slicer | clock to output, worst at 0.9, 1.15, 1.4 V (ps) | ≤ 250 | 212, 211, 223 | 181, 194, 203 | 142, 134, 176 | 236, 227, 247 |

The lighter load on the eq outputs lifts the lowest code's boost at ss_cold from 2.28 to 2.44 dB, further
over the 2 dB that the row asks at ss_hot (signoff/pending, crossed_eq_boost). These eq_ac figures are of
the schematic eq with its wire loads, and the extracted eq rows of the Results table replace them.

## Not run

- The full dqs bench (every code through the long channel, both swap states at its end codes, the
  spacing of every code, DCD, receiver DCD and swap error) was not run. It costs about 50 CPU min a
  corner. The code-stepping run gives the step, range and monotonicity of every code, and the path
  run gives the clock spacing at code 0, so the spacing and DCD at the other codes are not covered at
  the crossings.
- The slicer offset (σ ≤ 5 mV) needs the 10-sample mismatch bench and was not run. slicer_tb.sp holds
  no mismatch, so its zero errors at 5 mV show the resolution only.
- The dqs_rx input common-mode sweep from 0.35 VDDQ is not a bench in the project yet
  (signoff/pending, dqs_rx_common_mode).
- The slicer offset bench (benches/offset.py), built later, was not run at the crossings.
- Of the fixes, only the ser8 buffer and the wider leg switch were simulated, and both were
  rejected. eq_stage_gain.py ran at ss_hot, ss_cold and tt only, and without the ncap cell on the
  schematic only.
- The eq is the only drawn block, so only the eq checks were run on an extraction. `make crossed` as a
  whole was not run again after it took the extraction, and the other rows are of its first run.
- The lanes, the write bench, the block runs with the model, eqjit, eq_pulse and the pre-roll check
  were not run. They are lane-level or model runs, not a block's shortest bench.

## CPU

CPU seconds are those of each bench's processes and the ngspice runs they waited for (os.wait4), so
overlapping runs are not counted twice. The machine was shared with other simulations throughout. For
about a minute a reference run stood beside `make crossed` and made four of our runs at once, and it
was stopped and started again later.

| run | CPU s |
|---|---|
| `make crossed`, four crossed corners, recorded above | 3336 |
| of which the DQS code-stepping runs | 1104 |
| of which the DQS path runs | 473 |
| of which ser8 and vref_dac | 715 and 448 |
| the same script at tt, ss_hot and ff_cold | 2355 |
| an earlier complete run of the crossed corners, without the DQS path check, same figures | 2805 |
| eq_stage_gain.py, three corners | 31 |
| ser8 edge runs and the buffer variant, six runs (estimated from the bench's own cost) | about 1090 |
| the wider leg switch and the per-branch shares, five runs (estimated) | about 290 |
| trial runs of the script | about 220 |
| eq checks on the extraction, four crossed corners (build/crossed_eq) | 328 |
| the same at tt, ss_hot and ff_cold | 267 |
| eq checks on the schematic of 8e87948, the same seven corners | 356 |
| eq_stage_gain.py on the extraction and on the schematic of 8e87948, three corners each | 27 |
| a trial of the eq checks on the extraction at ss_cold | 84 |
| in all | about 11,190 (187 CPU min) |

A crossed corner costs about 14 CPU min with every check above, or about 7 CPU min without the two DQS
runs. The eq checks cost about 80 CPU s a corner on the extraction and 50 CPU s on the schematic.
