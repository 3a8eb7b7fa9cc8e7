.subckt slicer inp inn clk outp outn vdd vss

* TAIL AND INPUT PAIR
* The pair is lvt so that it still carries current at a 0.9 V common mode
* at ss_hot. At each clock rise both gates draw their inversion charge from
* the eq outputs, which lost 30 % of their differential swing 50 ps after the
* rise with a 40/0.25 um pair. A 32/0.25 um pair takes a fifth less charge and
* load. At 28 um and below the slicer got half of its 5 mV decisions wrong at
* a 1.4 V common mode at ff_cold (doc/review_runs/slicer_kickback.md).
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um rather than 24 um saves 8 ps at ss_hot
xinp pairp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ Pelgrom, 2.7 mV pair sigma at W*L = 8 um^2; of 20, 24, 28 and 32 um the one that decides 5 mV at 1.4 V at ff_cold
xinn pairn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xinp

* REGENERATIVE LATCH
* At W = 3 um the common-mode dip of setb and resetb at ff_cold with 1.4 V
* inputs turned both output drivers on, and the last decision won.
* The offset fit over the ten mismatch samples refers this pair to the input
* at 0.49, so it carries as much of the offset as the input pair.
xlatchnp setb resetb pairp vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L above minimum cuts its offset
xlatchnn resetb setb pairn vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xlatchnp
xlatchpp setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the high side, offset negligible
xlatchpn resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatchpp

* PRECHARGE
* Every internal node must be back at vdd before the next rising edge. A
* partial reset at ss_hot left enough of the last decision on setb and resetb
* to repeat it against a 5 mV input.
xprechargep setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ within 20 mV of vdd 400 ps after the clock falls at ss_hot
xprechargen resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xprechargep
xprepairp pairp clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ recharges the wide pair drains within the low half at ss_hot
xprepairn pairn clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xprepairp

* SET AND RESET BUFFERS
xsetn set setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down puts the trip point high
xsetp set setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set rises early in the setb edge
xresetn reset resetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsetn
xresetp reset resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xsetp

* OUTPUT DRIVERS
* The state-holding gates are kept off setb and resetb because a NAND latch
* there loaded them by the last state and gave more than 5 mV of hysteresis at a
* 1.4 V common mode.
xdrivepu outp setb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about FO4 into deser8 and wire (inv_delay_ss_hot.csv)
xdrivepd outp reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ overpowers the keeper within 30 ps
xdrivenu outn resetb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xdrivepu
xdrivend outn set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xdrivepd

* OUTPUT KEEPER
xkeeppn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long L, holds the decision through the reset half
xkeeppp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long L
xkeepnn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeeppn
xkeepnp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeeppp

* WIRE LOADS
cw_setb setb vss 1.5f $ 10 um
cw_resetb resetb vss 1.5f $ 10 um
cw_outp outp vss 6f $ 40 um to deser8
cw_outn outn vss 6f $ 40 um to deser8
.ends slicer
