# Eq ac run

The eq was simulated as a schematic with `python3 benches/eq_ac.py`, at tt, ss_hot and ff_cold, with
every boost code and LFEQ off and on. The pad is driven through 24 ohm (the 40 ohm driver against the 60
ohm termination) and vref comes from the real vref_dac at code 32. Both slicers load the outputs, one
evaluating with its clock high and one precharging with its clock low, which is how clk_e and clk_o leave
them at any instant in the lane. The codes reach the eq through 1 kohm. Gain is the differential output
over the pad voltage, so it includes the input divider.

The CTLE zero and pole are fitted to one minus the ratio of the source swing to the gate swing of the
ctle pair, which is the degeneration term alone and leaves out the afeq loop around the ctle outputs. The
LFEQ zero and pole are fitted to the ratio of the LFEQ-on response to the LFEQ-off response.

## Results

The tables below are of the slicer's 40/0.25 um input pair. With the 32/0.25 um pair that replaced it
(doc/review_runs/slicer_kickback.md) the signoff bench (`signoff sim signoff/dqslice.toml eq_ac --corner
ss_hot`) gives -0.85 dB at code 0 and 7.47 dB at code 7 at ss_hot, the CTLE zero at 156 MHz and the
LFEQ zero at 13.2 to 13.5 MHz; the tables were not run again.

Every budget is met. At ss_hot with LFEQ off, code 0 lifts 1 GHz over 1 MHz by -1.10 dB (limit 2 dB) and
code 7 by 7.23 dB (limit 6 dB, aim 7 dB). The boost rises monotonically with the code at every corner, in
steps of 0.6 to 2.5 dB. The CTLE pair stays between 156 MHz (code 5, ss_hot) and 914 MHz (code 7,
ff_cold), so the margin is small at both ends. The LFEQ zero runs from 13 MHz at ss_hot to 22 MHz at
ff_cold and lifts the band above it by 4.2 to 5.8 dB. The supply current is at most 2.64 mA (ff_cold).
The output offset in the table comes from the DAC, which sits about 4 mV above 0.7 VDDQ at code 32, and
not from the eq.

With both slicer clocks held high, the heaviest static load since the slicer input pair grew to 40/0.25
um, the same deck gave 6.63 dB at code 7 and -1.69 dB at code 0 at ss_hot.

### tt

| code | LFEQ | gain 1 MHz (dB) | gain 1 GHz (dB) | 1 GHz over 1 MHz (dB) | peak (dB) | peak at (GHz) | CTLE zero (MHz) | CTLE pole (MHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | off | 6.08 | 5.80 | -0.28 | 6.35 | 0.50 | 423 | 517 |
| 0 | on | 6.09 | 10.29 | 4.20 | 10.64 | 0.56 | 396 | 474 |
| 1 | off | 4.12 | 5.84 | 1.71 | 6.38 | 0.56 | 234 | 342 |
| 1 | on | 4.13 | 10.31 | 6.18 | 10.64 | 0.63 | 210 | 300 |
| 2 | off | 2.19 | 5.50 | 3.30 | 5.67 | 0.75 | 305 | 535 |
| 2 | on | 2.20 | 9.90 | 7.69 | 9.99 | 0.84 | 286 | 484 |
| 3 | off | 0.91 | 5.50 | 4.59 | 5.67 | 0.79 | 259 | 507 |
| 3 | on | 0.92 | 9.88 | 8.96 | 9.97 | 0.84 | 241 | 453 |
| 4 | off | -0.75 | 5.68 | 6.42 | 5.81 | 0.79 | 224 | 519 |
| 4 | on | -0.74 | 10.02 | 10.76 | 10.09 | 0.84 | 207 | 458 |
| 5 | off | -1.67 | 5.63 | 7.30 | 5.74 | 0.84 | 214 | 535 |
| 5 | on | -1.66 | 9.96 | 11.62 | 10.01 | 0.89 | 198 | 472 |
| 6 | off | -2.68 | 5.51 | 8.19 | 5.57 | 0.89 | 219 | 593 |
| 6 | on | -2.67 | 9.81 | 12.48 | 9.83 | 0.89 | 205 | 526 |
| 7 | off | -3.41 | 5.44 | 8.85 | 5.47 | 0.89 | 219 | 629 |
| 7 | on | -3.40 | 9.72 | 13.12 | 9.73 | 0.94 | 205 | 558 |

| code | LFEQ zero (MHz) | LFEQ pole (MHz) | LFEQ lift (dB) |
|---|---|---|---|
| 0 | 17.1 | 28.3 | 4.38 |
| 7 | 16.6 | 28.9 | 4.83 |

| operating point | value |
|---|---|
| eq supply current | 2.14 mA |
| output common mode | 1.255 V |
| output offset, pad at 0.7 VDDQ | -8.2 mV |
| ctle output common mode | 1.461 V |
| vref from the DAC | 1.2643 V |
| reference | 50 uA |
| ctle tail, each | 293 uA |
| afeq tail | 691 uA |
| feedback tail | 89 uA |
| ncap tail, each | 48 uA |

ngspice CPU 16.5 s. Misses: none.

### ss_hot

| code | LFEQ | gain 1 MHz (dB) | gain 1 GHz (dB) | 1 GHz over 1 MHz (dB) | peak (dB) | peak at (GHz) | CTLE zero (MHz) | CTLE pole (MHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | off | 4.89 | 3.79 | -1.10 | 5.35 | 0.35 | 281 | 343 |
| 0 | on | 4.90 | 8.79 | 3.88 | 9.71 | 0.50 | 271 | 328 |
| 1 | off | 3.28 | 3.79 | 0.51 | 5.36 | 0.38 | 166 | 235 |
| 1 | on | 3.30 | 8.78 | 5.49 | 9.73 | 0.50 | 156 | 219 |
| 2 | off | 1.60 | 3.62 | 2.03 | 4.65 | 0.53 | 223 | 371 |
| 2 | on | 1.61 | 8.58 | 6.97 | 9.23 | 0.63 | 216 | 353 |
| 3 | off | 0.48 | 3.62 | 3.14 | 4.63 | 0.53 | 190 | 350 |
| 3 | on | 0.50 | 8.57 | 8.08 | 9.21 | 0.63 | 184 | 330 |
| 4 | off | -1.06 | 3.84 | 4.91 | 4.80 | 0.56 | 163 | 352 |
| 4 | on | -1.05 | 8.78 | 9.83 | 9.39 | 0.67 | 156 | 330 |
| 5 | off | -1.88 | 3.82 | 5.70 | 4.73 | 0.56 | 156 | 362 |
| 5 | on | -1.87 | 8.76 | 10.62 | 9.33 | 0.67 | 149 | 338 |
| 6 | off | -2.82 | 3.77 | 6.59 | 4.55 | 0.60 | 160 | 400 |
| 6 | on | -2.81 | 8.68 | 11.49 | 9.18 | 0.71 | 154 | 376 |
| 7 | off | -3.49 | 3.74 | 7.23 | 4.45 | 0.63 | 160 | 423 |
| 7 | on | -3.47 | 8.65 | 12.12 | 9.10 | 0.71 | 154 | 398 |

| code | LFEQ zero (MHz) | LFEQ pole (MHz) | LFEQ lift (dB) |
|---|---|---|---|
| 0 | 13.4 | 21.7 | 4.17 |
| 7 | 13.1 | 21.7 | 4.41 |

| operating point | value |
|---|---|
| eq supply current | 1.74 mA |
| output common mode | 1.187 V |
| output offset, pad at 0.7 VDDQ | -11.4 mV |
| ctle output common mode | 1.384 V |
| vref from the DAC | 1.2011 V |
| reference | 40 uA |
| ctle tail, each | 237 uA |
| afeq tail | 564 uA |
| feedback tail | 72 uA |
| ncap tail, each | 39 uA |

ngspice CPU 14.9 s. Misses: none.

### ff_cold

| code | LFEQ | gain 1 MHz (dB) | gain 1 GHz (dB) | 1 GHz over 1 MHz (dB) | peak (dB) | peak at (GHz) | CTLE zero (MHz) | CTLE pole (MHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | off | 7.52 | 7.31 | -0.21 | 7.52 | 0.00 | 722 | 850 |
| 0 | on | 7.52 | 11.68 | 4.16 | 12.23 | 0.21 | 595 | 676 |
| 1 | off | 5.13 | 7.40 | 2.27 | 7.43 | 0.84 | 346 | 507 |
| 1 | on | 5.14 | 11.69 | 6.56 | 11.83 | 0.71 | 275 | 385 |
| 2 | off | 2.98 | 6.78 | 3.80 | 6.83 | 1.12 | 431 | 770 |
| 2 | on | 2.99 | 11.00 | 8.01 | 11.00 | 1.00 | 364 | 600 |
| 3 | off | 1.51 | 6.81 | 5.30 | 6.86 | 1.12 | 361 | 729 |
| 3 | on | 1.51 | 10.98 | 9.47 | 10.98 | 1.00 | 303 | 564 |
| 4 | off | -0.20 | 6.88 | 7.08 | 6.98 | 1.19 | 316 | 749 |
| 4 | on | -0.19 | 11.03 | 11.22 | 11.03 | 1.06 | 262 | 568 |
| 5 | off | -1.23 | 6.81 | 8.04 | 6.93 | 1.19 | 302 | 775 |
| 5 | on | -1.22 | 10.93 | 12.16 | 10.94 | 1.06 | 252 | 589 |
| 6 | off | -2.30 | 6.58 | 8.88 | 6.78 | 1.26 | 309 | 860 |
| 6 | on | -2.29 | 10.68 | 12.97 | 10.72 | 1.12 | 262 | 658 |
| 7 | off | -3.10 | 6.44 | 9.55 | 6.70 | 1.26 | 309 | 914 |
| 7 | on | -3.10 | 10.52 | 13.62 | 10.60 | 1.19 | 264 | 700 |

| code | LFEQ zero (MHz) | LFEQ pole (MHz) | LFEQ lift (dB) |
|---|---|---|---|
| 0 | 22.3 | 39.3 | 4.93 |
| 7 | 21.5 | 42.0 | 5.82 |

| operating point | value |
|---|---|
| eq supply current | 2.64 mA |
| output common mode | 1.322 V |
| output offset, pad at 0.7 VDDQ | -9.7 mV |
| ctle output common mode | 1.535 V |
| vref from the DAC | 1.3275 V |
| reference | 62 uA |
| ctle tail, each | 363 uA |
| afeq tail | 852 uA |
| feedback tail | 111 uA |
| ncap tail, each | 60 uA |

ngspice CPU 20.1 s. Misses: none.
