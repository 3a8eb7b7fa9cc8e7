# Design notes

Each note is a failure met while the blocks and benches were brought up, with its cause and the fix
that was kept. Figures are from schematic ngspice runs unless a note says otherwise.

## Channels

- A plain ladder of 25 ps L-C sections cost 89 CPU s per 100 ns for three long channels, and its
  pulse was 5 % (long) and 13 % (short) off the distributed line because lumped L-C sections
  disperse. Lossless T lines now carry all of L and C, and loss sections (skin R-L branches in
  series, dielectric R-C branches to ground) sit in the middle of each cell at most every 100 ps of
  line. The long channel has 617 elements, costs 13 to 18 s per 100 ns and is within 0.2 % of the
  distributed line on the pulse.
- T lines between 25 ps L-C sections at a 100 to 150 ps pitch made Bragg stop bands at
  1/(2 pitch), 15 dB deep at 3.3 GHz. The loss sections hold no L or C.
- The ABCD product of the scikit-rf view overflowed far above the ladder's cut-off on the inverse
  FFT grid. The product is renormalised after every stage and S12 is taken equal to S21.

## Sizing and simulation

- ngspice expands every kit device subcircuit with all of its binned models, and expansion time
  and memory grow faster than the number of devices: 12 driver legs (840 devices) took 18 s, 36
  legs took 134 s and 2.4 GB. The first all-transistor read lane (4,700 devices) spent 343 s in
  expansion before its operating point. Benches now run with `set skywaterpdk` in the run folder's
  .spiceinit, which halves expansion, and the blocks were reworked for fewer devices (see below).
  The DQS pads carry their termination legs only, as the architecture draws them.
- Multi-finger devices (nf above 1) select kit bins that abort at some corners ("u0 not positive",
  "Pclm negative"), for example nfet W = 6, nf = 2 at ff_cold. Devices use one finger.
- A failed `.meas` keeps its old value, and `>` inside `let` is a redirect in the control language.
  Benches reset measures before use and compare with `gt` and `lt`.
- The transient step argument also bounds the internal step, so 2 ps made deser8 five times slower
  than 20 ps. The lane uses 10 ps.
- With `.options bypass=1`, operating points of dqs_rx with both pads at one common mode broke KCL
  at ff_cold (a tail with no current under a pair drawing 0.85 mA, triode read at five levels). The
  common-mode run takes its operating points without bypass, at no extra CPU, and checks that the
  pins sit within 30 mV of their source. The dqs bench starts its pads 2 % apart, away from balance.

## Slicer and deserialiser

- A NAND SR latch on setb and resetb loaded them by the last state and gave more than 5 mV of
  hysteresis at a 1.4 V common mode. The outputs are now driven directly from setb and reset with
  a weak keeper.
- 1 um precharge devices left 50 mV between setb and resetb at ss_hot, so 5 mV inputs repeated the
  last decision. They are 3 um on setb and resetb and 6 um on the pair drains.
- A 3 um latch NMOS failed at ff_cold with a 1.4 V common mode, where the common-mode dip turned on
  both output drivers. It is 4/0.18 um.
- The first slicer had 6.9 mV of offset sigma with a 24 um pair. A 40/0.25 um lvt pair gives
  4.74 mV over 10 fixed-seed samples.
- The 40/0.25 um input pair drew its inversion charge from the eq outputs at every clock rise, and
  they lost 30 % of their differential swing 50 ps after the rise and still 5 % at 150 ps. On the ZQ
  codes the long lane at ss_hot read 575 mV where the model, with no kick, gave 694 mV (20.7 %, CI run
  of b3893c9). Cross-coupled neutralisation, with dummy devices or MIM capacitors, cancelled the
  differential kick but deepened the common-mode dip and loaded the eq, and the eye fell further. A
  20/0.25 um pair took the kick out of the eye but got half of its 5 mV decisions wrong at a 1.4 V
  common mode at ff_cold, and so did 24 and 28 um; with the 20 um pair an 8/0.18 um latch NMOS kept the
  decisions but slowed the output past 250 ps, and 6/0.18 and 6/0.25 um did not keep them. The pair is 32/0.25 um: its kick is over by 150 ps, it decides at every corner
  and common mode, and the offset sigma is 6.3 to 7.5 mV (doc/review_runs/slicer_kickback.md).
- A static master-slave deser8 cost 90 CPU s per 100 ns. True single-phase flops cost 36 to 54 s.

## Equaliser

- The first Rs bank's shorting switches were 2.5 times weaker than estimated, so code 0 boosted
  3.5 dB at ss_hot. The fixed segment was dropped and the shorts are 24 um, so code 0's Rs is the
  shorts alone.
- Binary Cs weights could not hold code 0's pole under 1 GHz at ff_cold and code 3's zero above
  150 MHz at ss_hot together. A 1.2 pF capacitor behind two series switches joins at codes 0 and 1
  only.
- The regular-vt ncap pair left its tails 11 mV from triode at ss_hot with the pad at 0.6 V. A lvt
  pair lifts the sources and leaves over 100 mV.
- ncap at 60 uA gave a gm-to-load ratio of 0.72 at ff_cold. 50 uA tails give 0.63.
- A 4 um LFEQ bypass (1.8 kohm) rolled the feedback off near 440 MHz, and its 2.5 dB of lift hid a
  weak CTLE. The bypass is 16 um and code 7's Rs was raised to 1.4 kohm.
- The first input divider mapped 0.7 VDDQ 24 mV high and gave a 19 mV output offset. R2 and R3 now
  map 0.7 vdd onto itself.
- The vref-side divider (16 kohm) pulled the DAC to 0.68 to 0.74 VDDQ over its whole range. A
  follower now drives a divider ten times higher in resistance, and its mirror uses pfet_01v8_lvt
  because a regular pfet needed 1.4 V of Vsg and the follower collapsed.
- At the crossed corner ss_cold (ss, 1.71 V, −40 °C) code 0 boosts 2.28 dB, over the 2 dB that the row
  asks at the slow corner. Cold, the pair's gm rises 37 to 50 % at nearly the same bias current, which
  adds 1.4 dB of CTLE peaking and removes 2.0 dB of afeq roll-off, so ss_hot is not the corner of least
  boost. The bias comes from a resistor reference (xrefres). A constant-gm reference is the fix and is
  not yet in the netlist (doc/review_runs/crossed_corners.md).

## Drawn equaliser

Figures in this section are from the extracted cell unless a note says otherwise.

- Behind the read pad the extracted cell put the CTLE zero at 140 to 147 MHz at ss_hot for codes 4 to 7,
  under the 150 MHz that the specification gives the pair, because the MIM band adds about 0.08 pF to
  the source nodes (the schematic gave 156 MHz). The base Cs (xcsbase) went from 17.7 to 16.2 um, which
  gives 156 MHz at ss_hot and a highest pole of 909 MHz at ff_cold, with code 7 at 7.60 dB at ss_hot.
- In the drawn cell gatep carries 21 fF of wiring (its channel run, its riser to the pair and the
  divider's plates) where the schematic estimated 3 fF. The divider's lower arm grew against its upper
  one, and code 7 at ss_hot fell from 7.86 dB (schematic with the estimated loads) to 6.71 dB on the
  cell alone. xattcdnp went from 4.2 to 3.15 um, which gives the lower arm back its capacitance, and
  the cell gives 7.77 dB. The schematic alone now peaks slightly more (9.04 dB).
- The first extraction joined bias and the feedback tail: the feedback pair's tail riser and the
  feedback tail's bias riser had been placed 0.27 um apart and merged. The tail riser now rises from
  the island's far drain.
- Magic's capm.11 counts any met3 within 1.34 um of a capm that does not continue its own plate in
  that direction, even a tab that joins the plate further on. Lower plates now reach their nets
  through via2 in a widened margin of their own plate, and met3 risers that pass under another cap's
  plate stop 1.5 um below it.
- Islands 0.5 um apart in one row left a 0.25 um gap in nsdm (KLayout nsdm.1; Magic does not see
  implants). Islands in one row are 0.8 um apart.

## DQS path

- A self-biased (Bazes) receiver's output rest level followed the input common mode and gave 60 to
  300 ps of single-ended DCD. The first stage is now resistor-loaded with a fixed output common
  mode, followed by mirrored 5-transistor amplifiers and a keeper.
- Transmission-gate unit loads (about 1,200 devices) cost about 10 CPU s per simulated ns. Unit
  loads are nfet gate capacitors whose channels sit on an active-low thermometer line.
- An 8-node line with 16 loads a node slewed past the half period above code 46, and steps grew to
  45 ps. The line has 16 nodes with 8 loads each.
- The swap mux added 15 ps with its inputs at different stack positions. The final NAND is a
  symmetric split stack.
- The falling edge drifted 0.8 ps a unit (51 ps at code 63). A polarity flip halfway along the
  line with interleaved pair order leaves 5.7 ps.
- The first receiver took the pads on its lvt pair directly, and at a 0.60 V common mode its tail
  sat in triode (Vds - Vdsat of -308 mV at ss_hot). Each pad now passes a res_high_po divider to
  vdd (ratio 0.6, VDDQ mapping onto itself) with MIM compensation, which leaves at least 156 mV.
  A ratio of 0.5 halved the input and left the clock duty 11 to 16 ps short.
- A decoder of one AOI21 a unit and two gate capacitors a unit cost 780 devices. Each unit line now
  copies one of two row rails through a transmission gate, with one capacitor a unit a line (540).
  The first such build tied half the slots to a net named outer while the pair drives out, which
  gave 62 flat steps at ss_hot.
- With one capacitor a unit and 3:1 pair inverters, steps alternated between about 21 and 14 ps at
  ss_hot. 2:1 inverters and 1.7 um units give 13 to 21 ps.
- At ss_hot the first DQS edge after a change of c4 or c5 lands up to 12 ps late while the
  thermometer settles. The dqs bench measures each code one DQS period after the change, and
  training must wait at least two DQS periods after writing a code.

- Seven-bit line. 127 units went onto 16 stage pairs at four slots a node. Eight slots a node
  would have slowed the node edges past half a period, as the old 16-load node did. The price is a
  line of 3.1 ns at ss_hot (2.4 ns at tt), which sets the length of every code window in the
  code-stepping run.
- With the byte's real clock load (about 0.9 pF a clock), the single 6/18 um output stage gave
  278 and 304 ps edges at ss_hot. Two stages (6/15 um, then 28/70 um) give 98 and 90 ps.
- A code-stepping run once read clk_o 402 ps after clk_e at code 127. Those were the first edges out
  of a 5.4 ns line after start-up. The bench now starts its windows after a 20 ns pre-roll, in which
  the pad duty cycle settles from 524 to within about 1 ps of 501.5 ps high time.
- A 20 ps step bound left single code delays at ff_cold up to 6 ps off (steps read 4.7 to 19.8 ps,
  against 7.5 to 15.2 ps at 10 ps), with or without bypass. The dqs bench keeps 10 ps.
- A delay line run alone, driven through 300 ohm with one pulse a code and a 20 ps bound, gave added
  delays up to 107 ps below those of the whole slice, with negative steps. The code table for the
  model comes from the whole-slice run.

## Driver and pad

- A pd2nw diode behind the 150 ohm ESD resistor stalled the transient on its time step whenever the
  pad sat near VDDQ, at every area from 10 to 60 um^2, with gear or trap. It also made the DQS pads
  (one of which idles at VDDQ) crawl in the lane. The core-side upper clamp is now the drain
  junction of a gate-tied PMOS. The pad's own pd2nw clamp turned out to cost the lane the same way,
  through the model's internal series resistance, and is now the kit's ESD diode cell (see Lanes).
- nfet_01v8 with nf of 2 or 4 at 5.2 to 7 um in all aborts at ff_cold (u0 not positive at -40 C).
  Those devices use nf = 1.
- The leg poly added about 11 fF a leg and put the pin at 1047 fF at ss_hot. Narrower res_high_po
  in the fixed and three largest branches, and pad diodes with less area at the same perimeter, give
  931 fF.
- A feedback interlock from the pre-driver outputs gave 100 to 150 ps of dead time, and the plateau
  it left fell inside the 20 to 80 % edge (157 ps). Request-level interlocks with stacked turn-on
  paths brought the edges to 60 to 100 ps.
- Driving the 121 um PU switch from the leg NAND put about 300 fF on pu_a. A buffer and driver
  inside the PU leg leave only small NAND inputs on pu_a.
- The first legs (70 and 56 devices) made a read lane of 4,700 devices. The PU leg now drives its
  fixed switch from one inverter and gates each trim branch with a pass NMOS, a hold PMOS and an
  enable PMOS, and the PD leg shares one enable switch among its four smallest branches (34 and 27
  devices).
- The first break-before-make pre-driver took about 650 ps from d to pd and left isolated low bits
  at half swing. Fewer stages, an OAI for pu_a that takes pd directly and a fanout of about 3 per
  stage fixed it.
- A pass NMOS from en to the PD trim gates deadlocked pd, which could not rise against the gate
  inverters. The NAND and inverter were sized up instead.
- A weak delay stage that balances the rising and falling pad delays at tt drifts to -42 ps at
  ss_hot. Balancing with matched gate types is the next step.

## ZQ calibration

- The comparator's input pair (40 um then) kicks both of its gates at every clock rise. The compared node
  has only tens of fF behind about 120 ohm, and it dipped by about 30 mV at the decision on the
  replica node and about 100 mV on the ZQ pin behind its 150 ohm ESD resistor, while zq_ref's
  decoupled half moved about 2 mV. The comparator read the pin low and never flipped in a ramp to
  34 mV above half. zq_ref now carries a second 4 pF MIM on the comparator's other input (port
  sense), equal to the one on half, so that the two kicks are small and alike. The threshold is now
  0.4 to 2.5 mV above VDDQ/2 at the ZQ pin and 1.2 to 3.9 mV at the replica node over the three
  corners.
- With the comparator running, half's mean falls by about 8 mV over the first cycle and comes back
  through zq_ref's 90 ns time constant, and the compared node lags a 1 mV a cycle ramp by up to 1 mV.
  Each ramp decision is therefore referred to the means of both inputs over the period before it,
  and the run that steps the codes starts both references off their level by the first cycle's
  kick (a .ic), which holds half's mean within 0.4 mV of its level from the first cycle on.
- A single threshold, measured through the ESD cell, left the comparator one code past the loop's
  pull-down code at every corner. The threshold is now measured on each compared node's own path,
  and zq_cal's loop uses the one that cmp_sel selects. Some flips still lie one code from the loop's
  code (pull-up at tt, pull-down at tt and ff_cold), because the node moves 3 to 5 mV a code and the
  ramp and the code-stepping run agree only to about 1 mV.
- ron_pd and rtt held at every corner with the legs as they are (39.6 to 40.2 and 59.1 to 59.8 ohm),
  and the codes stay 9 or more from either end.
- dqslice/zq.py ran zq_cal in Icarus through tb/runner, so the library called the testbench above
  it, and it took CODE_OHM from dqslice/blocks.py, which imported zq back to calibrate. The loop now
  runs from tb/zq_cal.py, BlockRun is handed the calibration function by its bench, and CODE_OHM
  sits in dqslice/registers.py. A unit test reads the import statements of dqslice, tb and benches
  and fails on a circle or on an import from dqslice into tb or benches.

## Serialiser and VREF DAC

- The first ser8 had output highs 39 ps longer than lows at tt, because the output mux select went
  through two clock buffers with unequal edges. It now selects straight from tclk and tclkb with
  trimmed NAND sizes.
- The VREF DAC had 0.10 LSB of DNL from slow settling at the lowest taps, where body effect leaves
  both transmission-gate devices nearly off. Lvt 1 um nfets in the tree bring it to 0.04 LSB.
- 2.5 pF of MIM let a 300 mV step through 20 fF kick vref by 2.4 mV at cap low. About 5 pF gives
  1.07 to 1.37 mV.
- The first DAC (210 resistor units and a six-level transmission-gate tree, 493 devices) cost
  78 CPU s per 100 ns. One long bar below code 0, 63 equal 5p73 units, one bar above code 63, 64
  lvt PMOS fine switches and a three-level coarse tree give 181 devices and 21 s.
- Single long end bars make the range drift with temperature, because the poly heads carry no
  temperature coefficient. Long 5p73 units, whose head is an eighth of their resistance, hold the
  drift to 0.2 LSB.
- At the crossed corner ss_cold the ser8 output into the write driver has 16.1 ps of duty-cycle
  distortion against 10 ps, because the output NAND of the last 2:1 stage rises in 112 ps and falls in
  69 ps. Two inverters behind it made 22.9 ps and were dropped. Launching each bit boundary from its
  own clock phase through matched devices, or a duty-cycle corrector, is still to be tried.

## Lanes

- The behavioural lane closed at once, but swapping the esd or the legs alone into it stalled the
  transient at 10 fs steps, and the first all-transistor lane spent 8 minutes in gmin stepping
  before its operating point. Both came from netlist size and the pd2nw clamp rather than from
  mixing views, and the lane was brought up in transistors whole once those were fixed.
- An operating point found by gmin stepping left the even slicer's output at 0.73 V, the balance
  point of its keeper, and the transient then crawled. The lane sets the slicer outputs with
  .nodeset.
- With every block in one matrix, truncation-error control at the default trtol took sub-ps steps
  for nanoseconds while the first channel wavefronts travelled. The lane ran with trtol = 40 until
  the pad clamp below was found. With the kit's ESD diode cell, trtol 7 and 40 give the same time
  points under the 10 ps bound, so the default is back.
- The all-transistor lane took about 12 Newton iterations a time point and 14.4 CPU s a bit. The
  upper pad clamp (pd2nw_05v5) puts its 600e-12 ohm internal series resistance between the pad and
  an inner node, and Newton could not settle that conductance while both nodes moved. The kit's ESD
  diode cell (pd2nw_05v5_esd) drops the internal resistance and scales the area by 1.54, so area 26
  keeps the 40 um^2 junction. The lane now takes 3.2 iterations a point, with the same decisions and
  the slicer-input signal within 1 mV over the first 14 ns at tt.
- `bypass=1` skips the evaluation of devices whose terminals have not moved, and most of the lane's
  devices are static during a read, but on its own it settled on an operating point with vref at
  VDDQ and the clock and deserialiser nodes at half levels. The lane now finds the operating point
  in a first run without bypass and starts the transient from a .nodeset of every node of it. The
  operating point then takes 7 iterations, and the transient's device evaluation drops by a fifth.
- A 20 ps step bound took 30 % fewer points but moved the clock edges by up to 14 ps and the
  slicer-input signal by up to 23 mV against a 5 ps run, where 10 ps stays within 3 ps and 7 mV.
  A tight trtol (1) under a 20 or 40 ps bound took twice the points of the 10 ps bound. The lane
  keeps 10 ps.
- DQS starting from a zero differential put the receiver, the delay line and both slicers at their
  balance points at once. DQS then idled low before its first edge, as in a read preamble.
- With DQS parked before its first edge, the receiver's high time grew from 377 to 494 ps over the
  first 150 ns at tt, and the spacing of clk_o after clk_e from 411 to 481 ps. The change of DC
  current through the DQS channels settles with the slowest skin branch of the ladder (about
  160 ns), so the duty cycle drifted through the whole compared window and a lane with twice the
  pre-roll saw an eye 2.1 % lower. The DQS sources now start at their running mean, split by
  2 % of VDDQ towards the first level so that the receiver leaves its balance point.
- The write lane had 1 error in 136 bits at tt: ser_out to pad took 401 ps on a rising edge and
  560 ps on a falling one, so isolated low bits left the pad about 160 ps short and the long
  channel closed them. The pre-driver was rebuilt (see above), and the write lane is error-free at
  the three corners.

- Five LFEQ time constants of pre-roll (74 bits) were more than the lanes need, since each starts
  from an operating point at the pattern's mean. Windows of one long transient at tt and ss_hot
  showed 37 bits moving the eye by 0.00 % when doubled and 18 bits moving it by 2.1 % in width, so the
  lanes now pre-roll 37 bits and compare 16 words, 181 bits a lane in place of 234.
- The byte clock load tied every node of a clock device to the rail it sits at while the clock is
  low. A deser8 clock inverter's output is touched by a PMOS and an NMOS, so its NMOS sat with its
  drain at vdd and its source at vss, and conducted whenever its clock was high, about 5 mW in the
  lane's energy. A node that a clock PMOS and a clock NMOS both touch is now a node of the load.
- With both lanes at once, the CPU of each came from a RUSAGE_CHILDREN difference, which counts the
  other lane too. Each ngspice process's CPU now comes from os.wait4 on that process.
- `benches/lane.py --long-netlist` put a board's netlist into the transistor lane alone. The block
  runs, and so the model and rd_train, kept the long channel, and a 25 dB board passed this way read
  29 of 128 bits in error at ss_hot on the long channel's codes. One option (`--long-channel`,
  `--short-channel`, and LONG_CHANNEL and SHORT_CHANNEL of `make lane`) now carries the netlist
  through the block runs, the model, the training and the lane, and the decks instantiate the
  subcircuit that the file defines, whatever its name.
- The pre-roll counts at the DRAM, and the first compared word waited one word past it, which covers
  a channel of up to 4 ns. Through the 8.3 ns of a 25 dB board the receiver saw about 28 of the 37
  bits. The compared words now wait for the channel's delay where that is longer than a word, and
  the long and short lanes are unchanged. On that board at ss_hot the trained lane still read 11
  errors, all in the first 17 compared bits, and none with twice the pre-roll (review record "Read
  lanes with a 25 dB board as the long channel"), so a pre-roll set from the LFEQ pole alone does
  not cover it. This is open.

## Model

- A closed eye left the eye measurement's alignment to chance (62 errors in 253 samples), so the eye
  delay could point at the wrong bit. The bit at the eye centre is now taken from the pulse's main
  cursor at that phase.
- A DQS tie within floating-point noise chose code 107 in swap 1 over an exact tie at code 7.
  Distances are rounded to femtoseconds, so a tie goes to the lower code and swap 0.
- `make lane` by hand took the eq's schematic while signoff takes its extraction, and at tt the
  schematic eq's long-channel read run at boost 1 gave the model a transfer of two levels, which the
  model refuses ("read.long.1.transfer holds 2 inputs and 2 outputs"), so the lane stopped before
  training. `make lane` now extracts the eq and runs on that netlist, as every signoff bench does. Why
  the schematic's burst levels pool into two is not yet found (signoff/pending, schematic_eq_transfer).
- A slicer sample that does not resolve (input inside the sensitivity band over the aperture)
  repeats that slicer's last decision. Returning the wrong bit instead would make a transition
  sample equal to its neighbour, and one alignment of the pattern would still pass.

- The model's eye was 16 to 54 % below the transistor eye, more so the larger the eye. Sent at 1,
  0.5 and 0.1 of the swing, the read pulse's main cursor at boost 7 (long channel, tt) was 905, 1,132
  and 1,218 mV, so the full-swing pulse was measured already compressed, and superposition of it
  understated the inner eye. The read deck driven with PRBS7 gave 734 mV where the lane gave 741.
- The eq's DC transfer from a .dc sweep is linear to about 400 mV and limits at 490 mV, and with it
  the model overstated the eye by 14.5 %. At DC the LFEQ loop linearises the afeq stage, and above
  its zero (about 20 MHz) the stage compresses from about 300 mV, which a DC sweep cannot show. The
  read run now gives a pulse at a tenth of the swing and the eq's output against the small-signal
  superposition on the leading edges of two full-swing pulses, and the model applies that transfer
  after the superposition (doc/review_runs/model_error.md).
- With the planted eq bias fault the starved eq slews, and on the short channel its output fell by
  up to 5 mV while the small-signal superposition rose, in a swing of 90 mV. The read run refused it,
  the blocks bench stopped without a figure at tt and ss_hot, and signoff could not see the model's
  eye row fail. The transfer is now the least-squares rising curve through the edge's points (pool
  adjacent violators), and a point more than a tenth of the swing from that curve still stopped the run.
  On the design's own eq the edge points rose within 1 mV, so the curve was the points.
- Taken from isolated pulses, the transfer stopped at the peak of one full-swing pulse, while in a
  PRBS stream the eq's levels go higher, and the model was 9 to 18 % under the read deck driven with
  PRBS7 on the short channel. The read run now sends 24 full-swing bits of PRBS7 in place of the two
  pulses, and the transfer is fitted to the samples within 50 ps of each bit's main cursor. On the
  edges the eq's output lags the superposition, and a fit over every sample fell back under the
  levels (doc/attempts/model_match_height_short.md). The levels of the design's own eq lie within
  11 % of the swing from the curve, and those of the starved eq under the planted bias fault within
  30 %, because its output carries more memory than one curve holds. A point more than 35 % from the
  curve stops the run, which still refuses a falling output or a burst read a UI off.
- The model sampled every channel with the strobe of the long channel, so on the short channel its
  phase was 130 to 136 ps off. The block run now takes the DQS path through each channel that the
  model samples.
- With the slicers held still in every block run, the model missed the lane's eye by +18.7 % to
  -8.7 % in height, above at ss_hot and below on the short channel at tt and ff_cold. The read deck
  with its slicers clocked at the lane's phase came within 2.7 % of the lane at every corner, and
  the model within 2.4 % of the same deck held still at ss_hot. At each clock rise the slicers pull
  the eq outputs 20 to 24 % towards zero for about 100 ps, and once latched push them 25 to 35 mV
  towards their decision until the clock falls (doc/attempts/model_match_kick.md).
- A second read run of each code with the slicers clocked brought the model within 5.6 % of the
  schematic lanes on both channels at the three corners, but it is not in the design. Its clocked
  decks change the VREF, clock and DRAM sources between runs by vector alters (`alter @vdram[pwl]`,
  `alter @vclock_e[pulse]`), and ngspice 45 aborted on its own heap in three clean-clone CI runs
  ("free(): invalid next size", "realloc(): invalid next size"), each time in a clocked deck of the
  lane bench at ff_cold. The deck whose run aborted ran clean by hand with the same environment and
  a relative path, aborted every time with the absolute path of the CI clone, and with ngspice
  started on the relative path the abort moved to the short channel's deck. Under valgrind a
  shortened copy shows one invalid read of 8 bytes past a 120-byte block after dynamic gmin stepping,
  in the still read deck too, and no invalid write. The clocked runs also took the CI run to 205 CPU
  min without the aborted lane, over the 200 of a 2-core machine. The still model stays, and the
  lane prints the signed errors (eye_mv_model_over_pct) beside the row figures.

## Logic

- The VREF search stepped the next bit's code, because it read the bit index after it had moved on,
  and every height came out as one code. The search now uses the index of the bit it searches.
- A bit-serial PRBS checker cost about 1 ms a core cycle in Icarus for eight checkers. Whole-word
  prediction and run checks give the same counts in 594 cells instead of 976 and simulate about four
  times faster.
- With DQS stopped, every setting waited out its word time-out, and flagging took about 740,000
  cycles. A DQ whose words stop is now dropped, and training ends when none is left (85 cycles).
- One DQ held low took 186,000 cycles, because its retry sweeps at other VREF codes ran every delay
  code. Retry sweeps step four codes and only seed the VREF search (118,000 cycles).
- Under Icarus 13, `$isunknown` of a concatenation of outputs driven bit by bit from several
  instances returned 1 where every bit was known. The reset test checks each output on its own.
- In the stock OpenROAD flow at the slow Liberty corner (ss, 1.60 V, 100 °C, 5 % derate) the PRBS
  checker's error sum took 17.5 ns of an 8 ns core cycle: word to 48 flags, their count through
  full-adder cells and a rippled 16-bit add. A checker in three stages, rd_train's window bookkeeping
  in extra states and Yosys's own prefix adders met both corners after routing (setup 0.116 ns at the
  slow corner), but the added cycles moved rd_train's judges against the PRBS7 period, training chose
  one DQS code earlier at ss_hot, and the model's height error there rose from 15.8 to 21.2 %, over
  its 20 % row. That RTL is withdrawn, and the flow is not a signoff bench yet (doc/attempts/flow_timing.md).
- The logic now meets the slow corner without moving a cycle of rd_train. A judge reads a sticky
  error flag, the OR of a word's 48 flags, registered in the cycle where the count used to land, and
  the count behind it (registered flags, three groups of sixteen, their sum, the add) serves only the
  PRBS monitor, three cycles later. A closing window's two candidate widths and their comparisons
  with the sweep's best and the best boost are registered in the first two cycles of each wait,
  which S_WAIT and S_JUDGE always cover, and the searched bit's index and the first window's centre
  are registers of their own. rd_train in Icarus around the block runs of the clean-clone CI run of
  6e579ee gave the same codes, widths, heights and cycle counts as before on both channels at every
  corner (twelve trainings: the lane's and the blocks bench's). Run every cycle, the two stages cost
  Icarus 3.6 times the training's CPU, so they run only in those two cycles, and the monitor's count
  only while training is idle (13.3 against 11.9 CPU s a training). `make flow` then met both
  corners with no routing or antenna violation (setup 0.2075 ns and hold 0.2429 ns at the slow
  corner), at 69 CPU minutes. As a signoff bench it passed every row in CI but took that run to
  261.4 CPU minutes against 200 (doc/attempts/flow_timing.md).
- Detailed routing with `-no_pin_access` (in DETAILED_ROUTE_ARGS) saves a 6-minute pin-access pass,
  but the antenna repair's second routing aborts on the inserted diodes, which have no access points.
  Skipping that repair outright failed too, because no ratio margin after global routing (30 to 80 %)
  cleared every antenna after detailed routing: long met1 wires that the global routes did not have
  broke met1's side-area ratio on 1 to 17 nets, and 80 % cost the slow corner 0.45 ns of setup in
  diodes. flow/antenna_drt.tcl therefore runs the stock repair, and a second routing with its own pin
  access, only where antennas remain after the first, and a margin of 60 % with met1 and met2 kept
  60 and 30 % free leaves 5 to 9 nets for it.
- In a side test Icarus 13 gave a wrong `$countones` of a part-select (`w[16*g +: 16]`) on the first
  of 2,000 random words and right ones after, so the checker's three groups are whole registers.
- ORFS writes each step's SDC with write_sdc, which drops set_timing_derate, so only synthesis and
  the floorplan saw the 5 % derate. flow/derate.tcl applies it again in every timing step's PRE hook.
  The installed OpenSTA has no report_worst_slack -corner, so flow/corner_report.tcl finds each
  corner's worst path itself.

## Block runs

- ngspice's expansion of the kit's devices grows about with the square of the deck: one, two and
  four read paths in one deck took 8, 24 and 68 s. Each read path runs in its own process.
- deser8 under static clocks doubled the cost of a pulse run and only loads the slicer outputs, so the
  read decks leave it out.
- A 100 ps step bound put the pulse up to 150 mV off a 10 ps run. 20 ps keeps the eye within 0.5 %
  of a 5 ps run.
- With bypass, the operating point at ff_cold put vref at VDDQ and the VREF gain came out zero. The
  read decks run without bypass, and a read run fails if its transient starts more than 1 mV from its
  operating point.
- The slicer's kickback crosses any level at its input pin more than once, so step and ramp times
  are taken at the source.
- From the split start the first DQS edge comes about 157 ps early, and a fixed window caught it at
  ss_hot. The path delay was taken from rises 1.8 ns after the first.
- A board channel of about 4.8 ns stopped the DQS run, whose swap and windows were fixed in time. The
  DQS run's swap and end now follow the channel's group delay (dqslice/channel.py netlist_delay), and
  the rises counted start one channel delay after the first, because the pad's mean level settles
  over about one channel delay. Counting from 0.8 ns put clk_e 4.6 ps early on the long channel at tt.
  The read runs' windows follow the channel delay too.
- Through a generated 25 dB board (1.12 m, 8.3 ns) the DQS run at ss_hot stopped with one clock
  rise before the swap. From the split start the first DQS edge held the receiver high over the next
  two, so clk_e missed its second rise and clk_o first rose a period late, 5.24 ns after the first
  edge reached the pad, where the swap assumed at most 4.2 ns (DQS_PATH). The run now reads both
  clocks' first rises, and where the later one comes past that bound it runs again with the swap
  placed from it. On the long and short channels the clocks rise within the bound and the block-run
  file is the same to the last digit.
- In the same run clk_o took its whole number of periods from its own late first rise and came out
  a period late (13.40 ns against 12.40). The model reads the strobe modulo a period, so no figure
  moved, but the file was wrong. clk_o now takes the period nearest clk_e plus a UI.
- Each read run paid about 4 s of netlist expansion. The read runs of a channel now share one ngspice
  process, which changes the boost code with alter between transients.
- The read deck's step bound was written with one significant digit, so 25 ps went into the deck as
  30 ps. Every step is now written in full.
- The delay line's code-stepping run through all 128 codes (130 windows of 5 to 8 ns) cost about
  2,000 CPU s of a 2,460 s block run in CI. The block run now steps eight codes (0, 8, 16, 24, 32,
  64, 96, 127) in one transient, probes every node of both lines, and builds every code from the
  stage delays (dqslice/codestep.py), at 120 to 133 CPU s.
  - A first form with five windows (0, 32, 64, 96, 127) gave each stage the delay of the window with
    its own node's count. It matched the full sweep at tt in range (1,807.7 ps) but missed single codes
    by up to 12 ps, with steps of 5.6 to 24.8 ps against 9.5 to 17.5. One more unit on a node slows its
    own stage and the next one, through the slower edge, and in those windows both move together.
  - The windows at 8, 16 and 24 put one unit on some nodes and none on their neighbours, and a split
    per stage between its own count and its driving node's count is fitted to them. Against the full
    sweep of the same deck the largest error is then 4.2 ps at tt (rms 1.7), 7.8 ps at ss_hot (2.5)
    and 5.5 ps at ff_cold (2.2), largest at codes above 100.
  - Without idle windows after the jumps of 8 to 32 codes the full-count windows came within 1.2 ps
    of the same codes reached one step at a time, so the run has none.
- With the planted eq bias fault (tests/faults/eq_bias_resistor.patch) the eq's output common mode at
  ff_cold rose from 1.322 to 1.575 V, where the slicer missed 8 mV, then the largest sensitivity level
  run. The block run stopped without a figure, so signoff could not see the eye row fail. The slicer
  deck now also runs 20 and 50 mV; at 1.575 V the slicer resolves 20 mV, and at the three corners
  without the fault its figures are unchanged (2, 1 and 5 mV).
- Under the same fault at ss_hot the small pulse on the short channel at boost 6 kept 2.06 % of its
  peak in its last UI, and the model refused the block run. The pulse itself had settled. The eq's
  operating point sat 0.11 to 0.13 mV from the level at which its transient rests, a step inside
  ngspice's default reltol at the starved ctle's tail nodes, and the transient moved there within
  2 ns, after a burst of about 2 mV, with or without a pulse. The burst also fell on the pulse's
  first 0.5 ns, ahead of its arrival, as precursors of up to 33 mV at full-swing scale (ff_cold). The
  small pulse now leaves the source 3 ns into the transient and is read against the output's level
  over the UI before it. Under the fault the last UI then holds 0.023 %, and the healthy figures move
  by under 0.05 % for 2.7 % more transient iterations in a block run.
- The rtl bench first built its S2 eye by moving the mean past the eye's top edge at the centre
  phase. With a fresh tt block run the eye was taller away from its centre, and some delay code
  still passed at VREF code 32. The eye now moves down a margin at a time until no code passes for any
  bit of the byte, and one margin more.
- The rtl bench first judged each bit's own window where the byte samples. At a skew of 63 ps one
  bit's window touched code 0 while the byte sampled the whole common window (codes 5 to 34), whose
  edges come from bits with real edges, and the case was reported as a miss. Only a clipped common
  window is wrong while a whole one exists, which the byte check holds.
- The logic bench ran its own transistor block runs at tt, several CPU minutes that every lane bench
  repeats at its corner. It now makes its block-run file at run time from the read path's equations
  (tb/made_blocks.py): the DRAM edge, the channel's S21, the termination and pin capacitance, the eq's
  gain, zeros and poles from its tt ac run with an output limit, the nominal VREF ladder and a linear
  DQS table. Batching the model's decisions over a delay sweep cut the bench's Python time by two
  thirds, but Icarus simulating rd_train remains about 60 % of a case.
