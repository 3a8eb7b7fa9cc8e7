# Cost of the logic bench

The logic bench (`python3 benches/rtl.py`) runs 18 cocotb cases in Icarus around the model of the block
runs that tb/made_blocks.py makes from equations. Thirteen of them train rd_train on a byte of eight DQ
bits to the end, and each of those simulates 91,000 to 194,000 core cycles, because rd_train sweeps 128
delay codes in both swap states twice for every boost code and walks VREF at every bit's window centre.
The design's waits (DQS_WAIT 8, CODE_WAIT 16, CHECK_WORDS 9) set that count, and they were left alone.
The planted fault (tests/faults/rd_train_byte_centre.patch) runs the same cases to the same length, so
it costs what the bench costs.

In the CI run of 16d518c the bench took 1,465 CPU s and its fault 1,443, against a budget of 10 CPU
minutes for both. A run of the old tree on this machine took 1,462.2. After the changes below the bench
takes 608.9 CPU s, with every case's result file (codes, flags, cycle count and the log of settings
driven) identical to the old tree's, and its fault takes 627.3. That is still twice the 5 minutes aimed
at for each, and the cost stands in signoff/pending (rtl_cost). In the CI run of 8651ff9 the bench took
582 CPU s and its fault 520, with 0 of 18 cases failed and 14 failed under the fault.

## Where the CPU went

Every figure here comes from one machine shared with other jobs (load 4 to 5 on 8 cores), so runs that
are compared were made side by side or within minutes of each other. The training case clean_byte_tt
simulates 184,034 cycles. Before the changes it took 84 s alone at a load near 1 and 102 to 166 s
under load:

| part of clean_byte_tt | before | after |
|---|---|---|
| Icarus on the RTL alone, replaying the recorded words (no Python), run back to back | 57.7 s | 13.5 s |
| the bench's Python: settings, stream words, buffer writes | 16 s | 6.5 s |
| the model's decisions (4,091 single-code and 240 sweep calls), replayed | 12.3 s | 7.9 s |
| cocotb wakes | 15,946 | about 8,300 |
| VPI writes | 277,072 words of 128 bits | about 8,300 buffers of 8,192 bits |

Profiles with perf and cProfile gave the split. The eight prbs_check instances were 80 % of the
Icarus time. Their continuous assignments ran on every new word, whether or not the checker was
judging it, and Icarus evaluates a bitwise operator on a vector one bit at a time. Every variable that
procedural code loads costs Icarus a dynamic_cast, which with the string compares behind it was a third
of the remaining simulator time. Compiling the RTL takes under a second, the three reset runs and the
three ZQ cases together take a few seconds, and starting Python with the model in each of the 21
simulations costs about 2 s each.

## Per case

Seconds of simulation as cocotb reports them (REAL TIME), both runs with `--jobs 1`, so one
single-threaded vvp at a time and the figure close to its CPU:

| case | cycles | before, s | after, s |
|---|---|---|---|
| clean_byte_tt | 184,034 | 101.9 | 45.7 |
| r2_rtt66_eye90mv | 91,121 | 58.5 | 27.7 |
| r6_dq_stuck_low | 193,667 | 107.4 | 55.4 |
| r6_dq_stuck_high | 193,752 | 108.7 | 46.1 |
| r6_dqs_stopped | 86 | 0.1 | 0.1 |
| s2_offset_eye | 107,090 | 70.8 | 39.6 |
| s1_deser_phases | 184,036 | 105.3 | 46.7 |
| g4_skew_000ps | 184,103 | 113.2 | 43.1 |
| g4_skew_063ps | 184,133 | 104.1 | 45.8 |
| g4_skew_125ps | 184,334 | 100.3 | 40.7 |
| g4_skew_188ps | 184,747 | 106.5 | 39.2 |
| g4_skew_250ps | 184,314 | 114.6 | 37.9 |
| g4_skew_312ps | 184,075 | 102.0 | 41.2 |
| g4_skew_375ps | 184,179 | 94.3 | 42.8 |
| g4_skew_438ps | 184,098 | 109.4 | 43.4 |
| zq_no_resistor, zq_240ohm, zq_registers | 34 to 1,603 | 0.9 | 0.8 |
| reset test, three tops | 6 | 0.0 | 0.0 |
| whole bench, cpu_s | | 1462.2 | 608.9 |

## Attempts

| lever | CPU before | CPU after | cases | taken |
|---|---|---|---|---|
| prbs_check judges a word inside its clocked block, only when `valid` is set | clean_byte_tt bench run 110.8 s | 71.2 s (side by side) | identical | yes |
| read_player holds its 64-word buffer as one vector and the bench fills it with one write when a code moves, or 16 words before it runs out | loop writes and stream words 12.9 s | 5.3 s | identical | yes |
| DqStream.words reads only the table in force, word tables built by doubling | buffer fills 5.3 s, 6.1 ms a 128-row table | 4.4 s, 0.41 ms | identical | yes |
| rd_train's judge status as one assignment a bit instead of a loop in always_comb | replay 16.1 and 18.4 s | 12.0 and 12.4 s | identical | yes |
| the window tracking and boost result blocks of rd_train the same way | replay 11.3 and 12.3 s | 11.5 and 11.9 s | identical | no, no gain |
| model sweep: three aperture comparisons combined by AND instead of np.all over the last axis, index wrap by a compare | 22.7 ms a 128-code sweep | 17.8 ms | identical decisions on 2.6 million samples | yes |
| one OpenBLAS thread in the bench and in every simulation | blas_thread_server 1.8 % of the case's samples | absent | identical | yes |
| the checker's temporaries as procedural variables, with `$countones` on an expression | | | wrong error counts in Icarus | no |
| a buffer of 128 words | loop writes 6.1 s | 5.3 s with 64 words | identical | 64 kept |
| smaller DQS_WAIT and CODE_WAIT in the bench's rd_train | | | | no, the waits are the design's |

The checker and rd_train edits were proven equivalent to the previous RTL with Yosys (read_slang,
equiv_make, equiv_struct, equiv_simple, equiv_induct, equiv_status -assert), and the same check refuses
rd_train with the planted fault. A random comparison of 200,000 words against the previous checker, with
restarts, resets and invalid words mixed in, found no difference. Icarus counted wrongly when
`$countones` was given an expression inside procedural code, so the checker hands it a variable.

The planted fault, applied with `patch -p1` to a copy of this tree, still fails the bench: rtl.failures =
14 of 18, every case with the same miss messages as in the CI fault run of 16d518c, and the three ZQ
cases, r6_dqs_stopped and the reset test passing. That run took 627.3 CPU s against 1,442.5 in CI. No
fault run of the old tree was repeated here, so that pair is not side by side.

## What is left

Of the 46 s that clean_byte_tt now takes, Icarus on rd_train and its checkers is about 13 s, the model's
decisions about 8 s and the bench's own Python about 6.5 s. The rest is cocotb's scheduling of the
8,300 wakes, Icarus taking in the buffer writes, and starting Python with the model.

The next levers, none of them tried:

- decisions of every VREF code of a bit at one delay code in one call, bit for bit as now, which would
  turn the 4,091 single-code calls of a training into about 500,
- one simulation for the four cases that share the made blocks and the byte (clean_byte_tt, both stuck
  DQ cases and s1_deser_phases), with the decisions cached between them,
- a compiled simulator for the training cases, which would change what the bench is.
