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

## make lane with a system Python

With Debian's own Python first on PATH, `make lane` stopped in `make setup`, because pip refuses to
install into a system Python (PEP 668):

```
error: externally-managed-environment
```

`make setup` now makes a virtual environment, build/venv, with `python3 -m venv` from the first
python3 on PATH, and installs requirements.txt into it. Every make target that runs Python waits for
it and runs with build/venv/bin first on PATH, so the benches that signoff starts from make run the
venv's python3 as well, while signoff keeps its own interpreter. A copy of requirements.txt in the venv
records what was installed, and pip runs again only when that file is newer.

We cloned c0de002 afresh into /tmp/venvcheck, with an empty HOME and only PATH, PDK_ROOT, PDK, TERM
and LANG in the environment. PATH was Debian's stock one (/usr/local/sbin:/usr/local/bin:/usr/sbin:
/usr/bin:/sbin:/bin), which puts /usr/bin ahead of pyenv, so python3 was /usr/bin/python3 (3.13.5).
/usr/local/bin holds no python3, and it was kept ahead of /usr/bin because /usr/bin's iverilog and vvp
are Icarus 12, while the project and CI use the Icarus 13 in /usr/local/bin.

| command | result | wall time |
|---|---|---|
| `make setup` | venv on /usr/bin/python3 3.13.5, every pinned package installed, no pip warning | 19 s |
| `make setup` again | nothing to be done | 0.01 s |
| `build/venv/bin/python -m pytest -q tests` | 608 passed | 80 s |
| `make lane` | to the end, `cpu_s = 944.444` | 8 min 14 s |

`make lane` built the headers and channels, drew and extracted the eq and ran the lane bench at tt on
3 cores of a machine that other runs were also loading. It cost 944 CPU s: ZQ 12, block runs 280,
training 28, and the long and short lanes 320 and 302. Its figures match the lane bench at tt of the
CI run of 60a6ccf (extracted eq, 128 bits compared of 181 simulated):

| figure | long channel | short channel |
|---|---|---|
| trained codes (boost, VREF, DQS, swap) | 2, 31, 46, 0 | 5, 31, 81, 0 |
| bit errors | 0 of 128 | 0 of 128 |
| eye at the slicer input | 894.1 mV, 0.872 UI | 936.0 mV, 0.835 UI |
| model over the lane in height | 3.84 % | 2.40 % |

The ZQ loop and rd_train ran in Icarus 13 with cocotb 2.1.0 loaded from build/venv and the venv's
python3 as the embedded interpreter (build/lane/tt/zq/loop/sim.log and train_long/run/sim.log). The
library loaded was Debian's libpython3.13.so.1.0, which reports 3.13.5, although sim.log prints
cocotb's own figure of 3.13.8. A recipe and a `bash -c` under it both found
build/venv/bin/python3, and `signoff sim signoff/dqslice.toml channel --corner tt` started from a make
recipe met its three rows, which needs scikit-rf, a package that /usr/bin/python3 does not have.
Removing build/venv and running `make headers` made the venv again before the first header, and after
`touch requirements.txt` pip ran once more and found everything installed.

Not run: `make test` (the whole sign-off, about 2.5 CPU hours), which the next CI run covers, and
`make datasheet`. The machine has python3.13-venv, so .ci/run's branch that installs pythonX.Y-venv
with apt-get when python3 lacks ensurepip was only run against a python3 that refuses ensurepip and an
apt-get that records its arguments (it asked for `python3.13-venv`).
