# Drawn equaliser

The equaliser is one flat cell, `eq`, drawn by layout/eq.py with gdstk and written to build/gds/eq.gds by
`make layout`. It holds all 66 devices of the ctle, afeq and ncap schematics. The cell is 110.7 x 68.5 um
(7,583 um2). doc/plots/eq_layout.png is made from the same script by `make layout-plot`.

## Floorplan

- A met2 channel runs along the bottom of the cell above the vss rail. It carries gatep, gaten,
  vrefbuf, bias and vdd (0.8 um wide) from section to section.
- Sections from left to right, each with its own tap strips under every row: the attenuator array,
  the vref follower and bias reference rows, the ctle (tails, input pair, then the Rs shorts and Cs
  switches in one row with the three Rs stripes above and the boost-code inverters beside the loads),
  the afeq (tails, main pair, feedback pair, with the Rf and load stripes and the LFEQ bypass in its
  own well to the right) and the ncap.
- bufcomp, refdecap, attcserp and attcdnp sit over the attenuator array and the channel, where only
  met1 and met2 are used. The Cs caps and attcdnn sit in a band above the rows, fed from below by met3
  risers into their lower plates and by one met4 sourcep run under the band. The filter cap sits over
  the Rf stripes and the source cap over the ncap pair.
- outp and outn run on met2 at the height of the afeq pair's output buses, through the load and Rf
  stripes and the ncap pair, to the right edge. in and vref leave at the left edge, the codes and
  lfeq_en at the bottom on met3.

## Matching

| devices | arrangement |
|---|---|
| ctle input pair (4 fingers of 5 um each) | islands A, B, A of 2, 4 and 2 fingers, one dummy gate at each island end tied to its source |
| ctle tails (8 fingers of 6 um each) | drains A B B A A B B A, two fingers each, on a shared vss source, dummies to vss |
| afeq pair (4 fingers of 6 um each) | drains A B B A on the shared tail, outer gates midn and inner gates midp, dummies to the tail |
| vref follower pair and its loads | pair gates A B B A (vref outside, vrefbuf inside); loads' drains A B B A under one bufmirror bar; dummies to bufmirror and vdd |
| feedback pair, ncap cross pair | mirror images, one finger each, dummies tied to the outer node |
| bias reference and follower tail | side by side in one row of 4 um fingers, dummies to vss |
| attenuator arms | one array of 0.35 um stripes at 0.83 um pitch: the vref arm's resistors in 4, 6 and 14 equal units, each resistor in two halves on either side of the pad arm's three stripes; dummy stripes at both ends |
| Rf | two 19.6 um units a side, A B B A, dummies at both ends |

Magic extracts every finger as its own device of the finger's width, and the comparison merges parallel
fingers and series stripes. The extracted netlist thus carries nf = 1 devices of the schematic's finger
widths, and it simulated at tt, ss_hot and ff_cold with no abort.

## Sign-off

`signoff run signoff/eq.toml` gave SIGNOFF PASS: DRC with zero errors in the kit's KLayout deck and in
Magic's full rules, an LVS match (unique, with the shorted dummies left out of the comparison), the extraction
(capacitance only, eq.wiring_fF = 618 fF), eq_boost_highest at ss_hot (7.63 dB, CI run of 60a6ccf) and the layout fault
(tests/faults/eq_layout_rs_via.patch, caught by lvs). A stretch row prints code 0 at every corner, which
makes the bench run at all three. Density and antenna rules were not run, as signoff
notes.

Magic counts the met4 over each MIM as met3 to met4 wiring beside the MIM device, at 0.084 fF/um2. That is
about 4 % on every MIM (sourcep to cslow 50 fF, vrefbuf to vss 45 fF) and about 160 fF of the 618 fF.

## Extraction on the sensitive nets

From build/extracted/eq.spice, every capacitor on the net summed (a coupling capacitor counts on both of
its nets). The schematic's estimated wire loads, now removed, are given for reference.

| net | extracted (fF) | largest parts | estimate (fF) |
|---|---|---|---|
| outp | 20.7 | afeq tail 4.5, outn 3.8, filtp 3.5, vss 3.2 | 15 |
| outn | 20.3 | afeq tail 4.4, outp 3.8, vss 3.8, filtn 3.4 | 15 |
| midp | 15.8 | midn 4.7, ctle sourcen 3.7, vss 3.6 | 6 |
| midn | 19.1 | vss 4.9, midp 4.7, ctle sourcep 3.9 | 6 |
| ctle gatep | 21.4 | vss 6.4, in 2.9, gaten 2.8, vrefbuf 2.6 | 3 |

gatep carries the most wiring for its arm: its run from the array to the pair and the plates of the
divider caps. With xattcdnp at 4.2 um it took 0.9 dB from code 7 at ss_hot (6.71 dB), because the
divider's lower arm grew against its upper one. xattcdnp is now 3.15 um (doc/design_notes.md).

## Boost on the cell alone

`signoff sim signoff/eq.toml eq_ac --corner C` on the extracted cell, and the same with `--schematic`. The
bench (benches/eq_alone.py) drives the eq input from a source at 0.70 VDDQ behind 24 ohm with 1 pF on
the input, vref from 0.70 VDDQ behind 70 kohm with four 25 um MIMs, and loads the outputs with both
slicers (one clock high, one low). Gain is the output over the eq's own input, LFEQ bypassed.

| corner | code 7, extracted (dB) | code 7, schematic (dB) | code 0, extracted (dB) | code 0, schematic (dB) |
|---|---|---|---|---|
| tt | 9.40 | 10.13 | 0.26 | 1.25 |
| ss_hot | 7.63 | 8.86 | -0.77 | 0.66 |
| ff_cold | 9.88 | 10.40 | 0.25 | 1.11 |

These are with the CTLE's base Cs at 16.2 um (below). Before that change, with 17.7 um, the extracted
cell gave 9.64, 7.77 and 10.27 dB at code 7.

At ss_hot the extracted cell's input sits at 1.197 V, its outputs at 1.181 V with a -7.4 mV offset. A
corner costs about 2 CPU s (1.3 s of ngspice). The schematic no longer carries wire loads, so it now
boosts more than the cell.

By hand the bench runs the schematic at the crossed corners too. At ss_cold code 0 peaks near 1.1 GHz
and gives 3.84 dB, so the crossed-corner miss on the lowest code stands.

## The extracted eq in the lanes

signoff/dqslice.toml lists the eq as one leaf with its layout, so every bench of the models
configuration simulates this extraction. Behind the read pad (bench eq_ac) the extracted cell first put
the CTLE zero at 140 MHz at ss_hot (codes 4 to 7), against 156 MHz on the schematic, because the band of
MIMs adds about 0.08 pF to the source nodes. The base Cs went from 17.7 to 16.2 um (0.645 to 0.54 pF),
which puts the zero at 156 MHz at ss_hot and the highest pole at 909 MHz at ff_cold, with code 7 at
7.60 dB and code 0 at -0.81 dB at ss_hot (`signoff sim signoff/dqslice.toml eq_ac`, extracted).

The extraction gives outp and outn 20.7 and 20.3 fF of wiring against the 15 fF that the schematic estimated,
and midp, midn and the CTLE gates 16 to 21 fF against 3 to 6 fF. In the CI run of 60a6ccf (extracted
eq, 128 bits compared a lane, 181 simulated) the lanes and the model moved as follows against the CI
run of 958dbba on the schematic eq:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| kick on the eq outputs, long channel, differential (mV) | 161.5 (158) | 141.8 (152) | 166.6 (156) |
| read eye, long channel (mV, UI) | 894, 0.872 (821, 0.893) | 627, 0.712 (618, 0.759) | 935, 0.835 (827, 0.841) |
| model over the lane in height, long channel (%) | +3.8 (+7.1) | +15.8 (+18.7) | +4.1 (-0.9) |
| model over the lane in height, short channel (%) | +2.4 (-8.0) | +12.4 (+11.1) | -7.3 (-8.7) |

The 958dbba figures are in parentheses, with the signs that design review row D17 gives them. Every lane read its 128 bits without error on both channels.

## Not run

Mismatch samples (the row has none) and resistance extraction. The crossed corners now run the eq's
checks on the extracted cell (doc/review_runs/crossed_corners.md), apart from the stage split without
the ncap cell, which the flat extraction cannot leave out.
