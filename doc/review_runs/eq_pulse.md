# Eq pulse run

The eq was simulated as a schematic with `python3 benches/eq_pulse.py` at tt and ss_hot, code 7, LFEQ off
and on. The pad carries a 100 mV pulse of one UI (500 ps, 50 ps edges) centred on 0.70 VDDQ, small enough
to keep the eq linear, through the 24 ohm pad source. Vref comes from a source behind 2 kohm with the
DAC's 5.2 pF of decoupling, since the vref_dac itself takes about 77 s of CPU for 100 ns. Both slicers
load the outputs, one evaluating and one precharging. There is no channel in this run, so code 7
over-equalises the bare pad pulse (the first post-cursor is negative). Cursors are read at UI spacing
from the peak. The waveforms (time, outp - outn, vref) are left in build/work/eq/pulse_CORNER_7_LFEQ.txt
for the model.

## Results

The peak arrives 253 ps after the pad edge at tt and 342 ps at ss_hot. With LFEQ on the main cursor grows
by 4.3 to 4.5 dB, and the LFEQ pair leaves a negative tail of 1.5 to 2 mV at 4 ns after the peak, which
has decayed by 50 ns. The vref follower keeps the pulse off vref (under 0.01 mV).

### tt, code 7, 100 mV pulse of 1 UI at the pad

| LFEQ | peak after edge (ps) | pre-cursor (mV) | main (mV) | post 1 (mV) | post 2 (mV) | post 3 (mV) | post 4 (mV) | post 5 (mV) | post 6 (mV) | post 7 (mV) | post 8 (mV) | vref disturbance (mV) | transient CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| off | 253 | 0.0 | 154.1 | -64.5 | -19.0 | -2.1 | -0.1 | 0.1 | 0.0 | 0.0 | 0.0 | 0.00 | 10.4 |
| on | 277 | 0.0 | 252.1 | -113.2 | -32.3 | -9.1 | -4.0 | -2.8 | -2.4 | -2.2 | -2.0 | 0.00 | 10.1 |

### ss_hot, code 7, 100 mV pulse of 1 UI at the pad

| LFEQ | peak after edge (ps) | pre-cursor (mV) | main (mV) | post 1 (mV) | post 2 (mV) | post 3 (mV) | post 4 (mV) | post 5 (mV) | post 6 (mV) | post 7 (mV) | post 8 (mV) | vref disturbance (mV) | transient CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| off | 342 | 0.0 | 140.4 | -40.7 | -23.9 | -6.8 | -1.6 | -0.3 | -0.0 | 0.0 | 0.0 | 0.00 | 16.8 |
| on | 358 | -0.0 | 235.5 | -86.7 | -37.7 | -12.3 | -5.2 | -2.8 | -2.0 | -1.7 | -1.5 | 0.00 | 13.7 |


## CPU cost

The eq alone, with 50 fF in place of each slicer and the vref source, takes 4.5 s of transient CPU for
100 ns at a 5 ps step (5.0 s for the whole ngspice process with the kit load). With both slicers the same
100 ns takes 10 to 17 s. An earlier run of the same deck with the real vref_dac in place of the source
took 82.5 s, so the DAC adds about 77 s for every 100 ns at this step.
