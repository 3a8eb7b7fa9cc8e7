# Eq stability run (R10)

The eq was simulated as a schematic with `python3 benches/eq_stability.py --corner ff_cold`, and once at
tt for comparison. The differential and common-mode output impedances are taken from an ac current
injected at the outputs, with the pad at 0.70 VDDQ and vref from the vref_dac at code 32, at every boost
code and LFEQ off and on, from 1 kHz to 20 GHz. The ratio of the ncap gm to the afeq load conductance
comes from the operating point and from copies of the afeq load resistors at the same corner. The
start-up run holds the eq outputs 250 mV apart and the ctle outputs 300 mV apart as initial conditions,
in both polarities, releases them at time zero and runs 100 ns, with vref from a source behind 2 kohm and
5.2 pF. The slicers load the outputs as in the ac run.

## Results

The real part of the output impedance is positive at every code and frequency. It falls with frequency as
the output capacitance takes over and is lowest at 20 GHz, the top of the sweep, with 14.8 ohm
differential and 7.5 ohm common mode at ff_cold. At low frequency the afeq loop holds the differential
output at 439 to 492 ohm. The ncap gm is 0.63 of the afeq load conductance at ff_cold and 0.55 at tt.
Every start-up returns to within 0.1 mV of the operating point by 100 ns, whatever the sign of the kick,
so the output does not latch.

### ff_cold

#### Output impedance, ff_cold, LFEQ off

| code | min Re Zdiff (ohm) | at (Hz) | Re Zdiff at 1 kHz (ohm) | min Re Zcm (ohm) | at (Hz) |
|---|---|---|---|---|---|
| 0 | 22.5 | 2e+10 | 491.9 | 7.5 | 2e+10 |
| 1 | 22.5 | 2e+10 | 474.0 | 7.5 | 2e+10 |
| 2 | 22.5 | 2e+10 | 461.6 | 7.5 | 2e+10 |
| 3 | 22.5 | 2e+10 | 454.7 | 7.5 | 2e+10 |
| 4 | 22.5 | 2e+10 | 448.1 | 7.5 | 2e+10 |
| 5 | 22.5 | 2e+10 | 444.7 | 7.5 | 2e+10 |
| 6 | 22.5 | 2e+10 | 441.5 | 7.5 | 2e+10 |
| 7 | 22.5 | 2e+10 | 439.4 | 7.5 | 2e+10 |

#### Output impedance, ff_cold, LFEQ on

| code | min Re Zdiff (ohm) | at (Hz) | Re Zdiff at 1 kHz (ohm) | min Re Zcm (ohm) | at (Hz) |
|---|---|---|---|---|---|
| 0 | 14.8 | 2e+10 | 491.9 | 7.6 | 2e+10 |
| 1 | 14.8 | 2e+10 | 474.0 | 7.6 | 2e+10 |
| 2 | 14.8 | 2e+10 | 461.6 | 7.6 | 2e+10 |
| 3 | 14.8 | 2e+10 | 454.7 | 7.6 | 2e+10 |
| 4 | 14.8 | 2e+10 | 448.1 | 7.6 | 2e+10 |
| 5 | 14.8 | 2e+10 | 444.7 | 7.6 | 2e+10 |
| 6 | 14.8 | 2e+10 | 441.5 | 7.6 | 2e+10 |
| 7 | 14.8 | 2e+10 | 439.4 | 7.6 | 2e+10 |

#### ncap against the afeq load, ff_cold

| ncap gm (mS) | afeq load conductance a side (mS) | ratio |
|---|---|---|
| 1.066 | 1.681 | 0.63 |

#### Start-up from a 250 mV kick, ff_cold

| code | LFEQ | kick | outp - outn at 0 (mV) | at 100 ns (mV) | operating point (mV) |
|---|---|---|---|---|---|
| 0 | off | + | 250 | 0.3 | 0.3 |
| 0 | off | - | -250 | 0.2 | 0.3 |
| 0 | on | + | 250 | 0.3 | 0.3 |
| 0 | on | - | -250 | 0.2 | 0.3 |
| 7 | off | + | 250 | 0.1 | 0.1 |
| 7 | off | - | -250 | 0.1 | 0.1 |
| 7 | on | + | 250 | 0.1 | 0.1 |
| 7 | on | - | -250 | 0.1 | 0.1 |

### tt

#### Output impedance, tt, LFEQ off

| code | min Re Zdiff (ohm) | at (Hz) | Re Zdiff at 1 kHz (ohm) | min Re Zcm (ohm) | at (Hz) |
|---|---|---|---|---|---|
| 0 | 20.6 | 2e+10 | 685.2 | 8.6 | 2e+10 |
| 1 | 20.6 | 2e+10 | 673.6 | 8.6 | 2e+10 |
| 2 | 20.5 | 2e+10 | 664.5 | 8.5 | 2e+10 |
| 3 | 20.6 | 2e+10 | 659.5 | 8.6 | 2e+10 |
| 4 | 20.5 | 2e+10 | 654.0 | 8.5 | 2e+10 |
| 5 | 20.6 | 2e+10 | 651.4 | 8.6 | 2e+10 |
| 6 | 20.5 | 2e+10 | 648.8 | 8.5 | 2e+10 |
| 7 | 20.6 | 2e+10 | 647.2 | 8.6 | 2e+10 |

#### Output impedance, tt, LFEQ on

| code | min Re Zdiff (ohm) | at (Hz) | Re Zdiff at 1 kHz (ohm) | min Re Zcm (ohm) | at (Hz) |
|---|---|---|---|---|---|
| 0 | 13.7 | 2e+10 | 685.2 | 8.3 | 2e+10 |
| 1 | 13.7 | 2e+10 | 673.6 | 8.3 | 2e+10 |
| 2 | 13.7 | 2e+10 | 664.5 | 8.3 | 2e+10 |
| 3 | 13.8 | 2e+10 | 659.5 | 8.5 | 2e+10 |
| 4 | 13.8 | 2e+10 | 654.0 | 8.5 | 2e+10 |
| 5 | 13.8 | 2e+10 | 651.4 | 8.5 | 2e+10 |
| 6 | 13.8 | 2e+10 | 648.8 | 8.5 | 2e+10 |
| 7 | 13.8 | 2e+10 | 647.2 | 8.5 | 2e+10 |

#### ncap against the afeq load, tt

| ncap gm (mS) | afeq load conductance a side (mS) | ratio |
|---|---|---|
| 0.791 | 1.428 | 0.55 |

#### Start-up from a 250 mV kick, tt

| code | LFEQ | kick | outp - outn at 0 (mV) | at 100 ns (mV) | operating point (mV) |
|---|---|---|---|---|---|
| 0 | off | + | 250 | -0.1 | -0.2 |
| 0 | off | - | -250 | -0.2 | -0.2 |
| 0 | on | + | 250 | -0.1 | -0.2 |
| 0 | on | - | -250 | -0.2 | -0.2 |
| 7 | off | + | 250 | -0.0 | -0.1 |
| 7 | off | - | -250 | -0.1 | -0.1 |
| 7 | on | + | 250 | -0.0 | -0.1 |
| 7 | on | - | -250 | -0.1 | -0.1 |
