# A new user's first run

We cloned the repository afresh into an empty folder, with an empty HOME and only PATH, PDK_ROOT, PDK,
TERM and LANG in the environment, and ran the README's two commands as written.

## make lane

On 2a4e4e4, `make lane` installed the Python packages, built the corner headers and the channels and
ran the block runs at tt, and then stopped before training:

```
lane: .../build/lane/tt/blocks.json: read.long.1.transfer holds 2 inputs and 2 outputs; it needs three or more of each, in pairs
```

By hand the lane took the eq's schematic, while every signoff bench takes the netlist extracted from
its layout, so a new user ran a design that CI never runs. `make lane` now draws the eq, extracts it
(`signoff extract signoff/dqslice.toml eq`) and passes the extraction to benches/lane.py with
`--extracted-eq`, which refuses a missing extraction or one older than the GDS. Why the schematic eq's
burst levels pool into two at boost 1 is still open (signoff/pending, schematic_eq_transfer).

On 939102e the same clean clone ran `make lane` to the end in 7 min 20 s of wall time on 8 cores
(869 CPU s in all: block runs 268, training 24, the lanes 292 and 270), with the machine also running
two OpenROAD flows. Its figures match the lane bench at tt of the CI run of 60a6ccf:

| figure | long channel | short channel |
|---|---|---|
| trained codes (boost, VREF, DQS, swap) | 2, 31, 46, 0 | 5, 31, 81, 0 |
| bit errors | 0 of 128 | 0 of 128 |
| eye at the slicer input | 894.1 mV, 0.872 UI | 936.0 mV, 0.835 UI |
| model over the lane in height | 3.84 % | 2.40 % |

## make test

`make test` in a clean clone with an empty HOME is what .ci/run does, and the final CI run of each
change is that run. A new user needs `signoff`, `PDK_ROOT` and the tools that .ci/run checks for
(ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout), and .ci/run stops at once with a plain
message when one is missing. `make flow` also needs OpenROAD and `FLOW_HOME` naming the OpenROAD flow
scripts, which the README now says.

## Other things a new user meets

- pip warns that it runs as root and that a newer pip exists. Neither stops the run.
- The README's CPU figure for `make lane` was that of a loaded machine. It now gives the figure above.
